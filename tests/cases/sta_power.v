// one of each logic cell, for tests/sta_power.tcl
module sta_power (a, y, x, low);
  input  a;
  output y;
  output x;
  output low;

  INV_X1 inverter (.A(a), .Y(y));
  BUF_X2 buffer (.A(y), .X(x));
  TIEL tie (.Y(low));
endmodule
