// 4-bit carry-lookahead unit
module carry_lookahead (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       carry_in,
    output wire [4:1] carry,
    output wire       group_generate,
    output wire       group_propagate
);
    wire [3:0] generate_bit = a & b;
    wire [3:0] propagate_bit = a | b;

    // Carries are expanded to two levels to give carry_in and the low propagate bits a wide fanout.
    assign carry[1] = generate_bit[0] | (propagate_bit[0] & carry_in);
    assign carry[2] = generate_bit[1] | (propagate_bit[1] & generate_bit[0])
                    | (propagate_bit[1] & propagate_bit[0] & carry_in);
    assign carry[3] = generate_bit[2] | (propagate_bit[2] & generate_bit[1])
                    | (propagate_bit[2] & propagate_bit[1] & generate_bit[0])
                    | (propagate_bit[2] & propagate_bit[1] & propagate_bit[0] & carry_in);
    assign carry[4] = generate_bit[3] | (propagate_bit[3] & carry[3]);

    assign group_generate = generate_bit[3] | (propagate_bit[3] & generate_bit[2])
                          | (propagate_bit[3] & propagate_bit[2] & generate_bit[1])
                          | (propagate_bit[3] & propagate_bit[2] & propagate_bit[1] & generate_bit[0]);
    assign group_propagate = &propagate_bit;
endmodule
