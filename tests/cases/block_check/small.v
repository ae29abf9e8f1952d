// Two BUF_X2, two INV_X1 and a TIEL, for the block check cases
module chain (in, out, tied);
  input  in;
  output out;
  output tied;

  wire n0, n1, low;
  BUF_X2 b0 (.A(in), .X(n0));
  INV_X1 i1 (.A(n0), .Y(n1));
  BUF_X2 b2 (.A(n1), .X(out));
  TIEL t0 (.Y(low));
  /* tied output */
  INV_X1 h0 (.A(low),
             .Y(tied));
endmodule
