// A block netlist with ports and no instance.
module empty (A, Y);
  input A;
  output Y;
endmodule
