module one_cell (a, y);
  input a;
  output y;
  lsup_x1 u (.A(a), .Y(y));
endmodule
