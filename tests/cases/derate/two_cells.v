// Two a21oi cells of the made-up timed-path library: one with B1 tied low, one with B1 on a port
module two_cells (in, side, out_tied, out_port);
  input in, side;
  output out_tied, out_port;
  tp_a21oi_1 tied (.A1(in), .A2(in), .B1(1'b0), .Y(out_tied));
  tp_a21oi_1 ported (.A1(in), .A2(in), .B1(side), .Y(out_port));
endmodule
