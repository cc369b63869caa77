// yarcs block: a join tree of C2 elements (written by hand), using every logic cell.
// jy rises after all of i0..i3 have risen and falls after all have fallen (the tree's
// three symmetric C2s are of three topologies).  The asymmetric C2, whose plus input B a
// tie-high cell holds high, passes jy on (next Y = A & (1 | Y) = A) to a buffer that drives y;
// a tie-low cell drives an inverter whose high output holds the B of another C2 passing
// jy on through an inverter chain (x2, x4: jp = ju) and two buffers (x1, x4) to y1.
// Tap and fill cells are not in this netlist: block/pnr.tcl inserts them (tapcell,
// filler_placement).
module yarcs_join4 (i0, i1, i2, i3, y, y1);
  input i0, i1, i2, i3;
  output y, y1;
  wire j01, j23, jy, hi, jt, lo, hl, ju, jn, jp, jb;
  yarcs_c2sym_f0 c01 (.A(i0), .B(i1), .Y(j01));
  yarcs_c2vb_f0 c23 (.A(i2), .B(i3), .Y(j23));
  yarcs_c2wf_f0 cy (.A(j01), .B(j23), .Y(jy));
  yarcs_tiehi th (.HI(hi));
  yarcs_c2asym_f0 ct (.A(jy), .B(hi), .Y(jt));
  yarcs_buf_x2 ob (.A(jt), .Y(y));
  yarcs_tielo tl (.LO(lo));
  yarcs_inv_x1 nl (.A(lo), .Y(hl));
  yarcs_c2sym_f0 cu (.A(jy), .B(hl), .Y(ju));
  yarcs_inv_x2 n2 (.A(ju), .Y(jn));
  yarcs_inv_x4 n4 (.A(jn), .Y(jp));
  yarcs_buf_x1 b1 (.A(jp), .Y(jb));
  yarcs_buf_x4 b4 (.A(jb), .Y(y1));
endmodule
