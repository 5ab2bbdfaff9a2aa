// One inverter from input to output
module one_inverter (input wire a, output wire y);
    tl_inv_1 inverter (.A(a), .Y(y));
endmodule
