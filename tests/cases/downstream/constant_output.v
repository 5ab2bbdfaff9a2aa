// Output tied low, so no timing path exists
module constant_output (input wire a, output wire y);
    assign y = 1'b0;
endmodule
