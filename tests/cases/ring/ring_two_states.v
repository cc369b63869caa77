// A broken ring for block/ringsim tests: y0 = C(z, z) with z = y0 buffered holds 0 and 1
// alike, so with start low the ring has more than one stable state.
module ring_two_states (start, out);
  input start;
  output out;
  wire y0, z;
  yarcs_c2sym_f0 g0 (.A(z), .B(z), .Y(y0));
  yarcs_buf_x1 gz (.A(y0), .Y(z));
  yarcs_c2asym_f0 go (.A(y0), .B(start), .Y(out));
endmodule
