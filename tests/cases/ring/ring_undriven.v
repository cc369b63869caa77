// A broken ring for block/ringsim tests: net w (input B of g1) has no driver.
module ring_undriven (start, out);
  input start;
  output out;
  wire y0, x, w, c1;
  yarcs_c2asym_f0 g0 (.A(x), .B(start), .Y(y0));
  yarcs_c2sym_f0 g1 (.A(y0), .B(w), .Y(c1));
  yarcs_inv_x1 gx (.A(c1), .Y(x));
  yarcs_buf_x1 go (.A(c1), .Y(out));
endmodule
