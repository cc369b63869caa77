// yarcs block: a join tree of C2 elements (written by hand).
// jy rises after all of i0..i3 have risen and falls after all have fallen; a fourth C2
// with its B input tied high by a tie cell passes jy on (C(jy, 1) = jy), and a buffer
// drives the output y.  Tap and fill cells are not in this netlist: block/pnr.tcl
// inserts them (tapcell, filler_placement).
module yarcs_join4 (i0, i1, i2, i3, y);
  input i0, i1, i2, i3;
  output y;
  wire j01, j23, jy, hi, jt;
  yarcs_c2sym_f0 c01 (.A(i0), .B(i1), .Y(j01));
  yarcs_c2sym_f0 c23 (.A(i2), .B(i3), .Y(j23));
  yarcs_c2sym_f0 cy (.A(j01), .B(j23), .Y(jy));
  yarcs_tiehi th (.HI(hi));
  yarcs_c2sym_f0 ct (.A(jy), .B(hi), .Y(jt));
  yarcs_buf_x2 ob (.A(jt), .Y(y));
endmodule
