// One inverter of the made-up timed-path library from input to output
module one_inverter (in, out);
  input in;
  output out;
  tp_inv_1 inverter (.A(in), .Y(out));
endmodule
