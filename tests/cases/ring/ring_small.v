// A small ring of our cells for the block/ringsim machinery tests: y0 = x & (start | y0)
// passes x once start is high; the C2 waits for y0 and its buffered copy z; x = !c1.
// With start low it rests at y0 = z = c1 = 0, x = 1; then it runs (period: the path
// through the buffer, both edges).
module yarcs_ring_small (start, out);
  input start;
  output out;
  wire y0, z, c1, x;
  yarcs_c2asym_f0 g0 (.A(x), .B(start), .Y(y0));
  yarcs_buf_x1 gz (.A(y0), .Y(z));
  yarcs_c2sym_f0 g1 (.A(y0), .B(z), .Y(c1));
  yarcs_inv_x1 gx (.A(c1), .Y(x));
  yarcs_buf_x4 go (.A(c1), .Y(out));
endmodule
