// A block netlist with one instance name used twice.
module twice (A, Y);
  input A;
  output Y;
  ectile_tap r0_tap0 (.VBN(VBN0));
  ectile_tap r0_tap0 (.VBN(VBN0));
endmodule
