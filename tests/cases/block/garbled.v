// A block netlist whose second instance lost its port list.
module garbled (A, Y);
  input A;
  output Y;
  ectile_tap r0_tap0 (.VBN(VBN0));
  ectile_cmlbuf_1 r0_buf0
endmodule
