// NAND2 built from a box that no library holds
(* blackbox *)
module foreign_nand (input wire A, input wire B, output wire Y);
endmodule

module foreign_cell (input wire a, input wire b, output wire y);
    foreign_nand gate (.A(a), .B(b), .Y(y));
endmodule
