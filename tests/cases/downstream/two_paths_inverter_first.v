// Two separate paths, the faster inverter declared first
module two_paths (input wire a, input wire b, output wire y, output wire z);
    tl_inv_1 inverter (.A(a), .Y(y));
    tl_buf_1 buffer (.A(b), .Y(z));
endmodule
