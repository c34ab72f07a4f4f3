// Routed block: two rows that together use every row cell, the second
// flipped about the shared VDD rail.  Each row holds ectile_bias, X1, X2,
// X4 and X8, with the taps that the reach asks for (block/plan.tcl):
//   row 0: tap, bias, X1, tap, X2, tap, X4, tap, X8, tap
//   row 1: tap, X8, tap, X4, tap, bias, X2, tap, X1, tap
// The eight buffers form one chain from A, A_N to Y, Y_N, rightwards along
// row 0 and back leftwards along row 1, X1 to X8 in each.  Each row's bias
// cell feeds only its own row, so VBN0 and VBN1 join by abutment alone
// (block/pdn.tcl).  Instance names start with their row, r0_ or r1_, which
// the flow reads.

module ectile_block (A, A_N, IREF0, IREF1, Y, Y_N);
  input A;
  input A_N;
  input IREF0;
  input IREF1;
  output Y;
  output Y_N;

  wire VBN0;
  wire VBN1;
  wire d0, d1, d2, d3, d4, d5, d6;
  wire d0_n, d1_n, d2_n, d3_n, d4_n, d5_n, d6_n;

  // ROW 0
  ectile_tap r0_tap0 (.VBN(VBN0));
  ectile_bias r0_bias (.IREF(IREF0), .VBN(VBN0));
  ectile_cmlbuf_1 r0_buf0 (.A(A), .A_N(A_N), .Y(d0), .Y_N(d0_n), .VBN(VBN0));
  ectile_tap r0_tap1 (.VBN(VBN0));
  ectile_cmlbuf_2 r0_buf1 (.A(d0), .A_N(d0_n), .Y(d1), .Y_N(d1_n), .VBN(VBN0));
  ectile_tap r0_tap2 (.VBN(VBN0));
  ectile_cmlbuf_4 r0_buf2 (.A(d1), .A_N(d1_n), .Y(d2), .Y_N(d2_n), .VBN(VBN0));
  ectile_tap r0_tap3 (.VBN(VBN0));
  ectile_cmlbuf_8 r0_buf3 (.A(d2), .A_N(d2_n), .Y(d3), .Y_N(d3_n), .VBN(VBN0));
  ectile_tap r0_tap4 (.VBN(VBN0));

  // ROW 1
  ectile_tap r1_tap0 (.VBN(VBN1));
  ectile_cmlbuf_8 r1_buf7 (.A(d6), .A_N(d6_n), .Y(Y), .Y_N(Y_N), .VBN(VBN1));
  ectile_tap r1_tap1 (.VBN(VBN1));
  ectile_cmlbuf_4 r1_buf6 (.A(d5), .A_N(d5_n), .Y(d6), .Y_N(d6_n), .VBN(VBN1));
  ectile_tap r1_tap2 (.VBN(VBN1));
  ectile_bias r1_bias (.IREF(IREF1), .VBN(VBN1));
  ectile_cmlbuf_2 r1_buf5 (.A(d4), .A_N(d4_n), .Y(d5), .Y_N(d5_n), .VBN(VBN1));
  ectile_tap r1_tap3 (.VBN(VBN1));
  ectile_cmlbuf_1 r1_buf4 (.A(d3), .A_N(d3_n), .Y(d4), .Y_N(d4_n), .VBN(VBN1));
  ectile_tap r1_tap4 (.VBN(VBN1));
endmodule
