// yarcs block: a join tree of three C2 elements (written by hand).
// y rises after all of i0..i3 have risen and falls after all have fallen.
// Tap cells are not in this netlist: block/pnr.tcl inserts them (tapcell).
module yarcs_join4 (i0, i1, i2, i3, y);
  input i0, i1, i2, i3;
  output y;
  wire j01, j23;
  yarcs_c2sym_f0 c01 (.A(i0), .B(i1), .Y(j01));
  yarcs_c2sym_f0 c23 (.A(i2), .B(i3), .Y(j23));
  yarcs_c2sym_f0 cy (.A(j01), .B(j23), .Y(y));
endmodule
