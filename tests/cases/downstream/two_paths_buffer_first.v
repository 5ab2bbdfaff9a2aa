// Two separate paths, the slower buffer declared first
module two_paths (input wire a, input wire b, output wire y, output wire z);
    tl_buf_1 buffer (.A(a), .Y(y));
    tl_inv_1 inverter (.A(b), .Y(z));
endmodule
