// Output wired straight to the input
module wire_through (input wire a, output wire y);
    assign y = a;
endmodule
