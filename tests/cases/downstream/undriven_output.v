// Second output left undriven
module undriven_output (input wire a, input wire b, output wire y, output wire z);
    assign y = ~(a & b);
endmodule
