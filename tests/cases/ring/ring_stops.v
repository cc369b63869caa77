// A broken ring for block/ringsim tests: y0 = start & (x | y0) with x = !y0 rises once
// start is high and then holds itself: the ring stops.
module ring_stops (start, out);
  input start;
  output out;
  wire y0, x;
  yarcs_c2asym_f0 g0 (.A(start), .B(x), .Y(y0));
  yarcs_inv_x1 gx (.A(y0), .Y(x));
  yarcs_buf_x1 go (.A(y0), .Y(out));
endmodule
