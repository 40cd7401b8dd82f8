module sedge_cells (y, x, lo);
  output y;
  output x;
  output lo;

  wire hi;

  sedge_tie_1 tie (.HI(hi), .LO(lo));
  sedge_inv_1 inv (.A(hi), .Y(y));
  sedge_buf_2 buf0 (.A(y), .X(x));
endmodule
