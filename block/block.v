// yarcs block: a join tree of C2 elements (written by hand), using every logic cell.
// jy rises after all of i0..i3 have risen and falls after all have fallen (the tree's
// three symmetric C2s are of three topologies).  The asymmetric C2, whose plus input B a
// tie-high cell holds high, passes jy on (next Y = A & (1 | Y) = A) to a buffer that drives y;
// a tie-low cell drives an inverter whose high output holds the B of another C2 passing
// jy on through an inverter chain (x2, x4: jp = ju) and two buffers (x1, x4) to y1.
// The folded C2s join i0..i3 again in three trees, one per folding (F2, F2N, F2P: the
// symmetric and weak-feedback C2 at the leaves, the van Berkel C2 at the root); the
// asymmetric C2s, folded likewise, join the three roots in a chain (A the new root, B
// the chain so far; the last one's B held high) whose end a buffer drives to y2.  The
// x2 group (twice the W) joins i0..i3 likewise in three trees (F2, F4, F4S) and a chain of
// its asymmetric C2s whose end a buffer drives to y3.
// Tap and fill cells are not in this netlist: block/pnr.tcl inserts them (tapcell,
// filler_placement).
module yarcs_join4 (i0, i1, i2, i3, y, y1, y2, y3);
  input i0, i1, i2, i3;
  output y, y1, y2, y3;
  wire j01, j23, jy, hi, jt, lo, hl, ju, jn, jp, jb;
  wire f01, f23, fy, n01, n23, ny, p01, p23, py, a1, a2, a3;
  wire g01, g23, gy, h01, h23, hy, s01, s23, sy, x1, x2, x3;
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
  yarcs_c2sym_f2 fs (.A(i0), .B(i1), .Y(f01));
  yarcs_c2wf_f2 fw (.A(i2), .B(i3), .Y(f23));
  yarcs_c2vb_f2 fv (.A(f01), .B(f23), .Y(fy));
  yarcs_c2sym_f2n ns (.A(i0), .B(i1), .Y(n01));
  yarcs_c2wf_f2n nw (.A(i2), .B(i3), .Y(n23));
  yarcs_c2vb_f2n nv (.A(n01), .B(n23), .Y(ny));
  yarcs_c2sym_f2p ps (.A(i0), .B(i1), .Y(p01));
  yarcs_c2wf_f2p pw (.A(i2), .B(i3), .Y(p23));
  yarcs_c2vb_f2p pv (.A(p01), .B(p23), .Y(py));
  yarcs_c2asym_f2 af (.A(fy), .B(ny), .Y(a1));
  yarcs_c2asym_f2n an (.A(py), .B(a1), .Y(a2));
  yarcs_c2asym_f2p ap (.A(a2), .B(hi), .Y(a3));
  yarcs_buf_x1 o2 (.A(a3), .Y(y2));
  yarcs_c2sym_x2_f2 gs (.A(i0), .B(i1), .Y(g01));
  yarcs_c2wf_x2_f2 gw (.A(i2), .B(i3), .Y(g23));
  yarcs_c2vb_x2_f2 gv (.A(g01), .B(g23), .Y(gy));
  yarcs_c2sym_x2_f4 hs (.A(i0), .B(i1), .Y(h01));
  yarcs_c2wf_x2_f4 hw (.A(i2), .B(i3), .Y(h23));
  yarcs_c2vb_x2_f4 hv (.A(h01), .B(h23), .Y(hy));
  yarcs_c2sym_x2_f4s ss (.A(i0), .B(i1), .Y(s01));
  yarcs_c2wf_x2_f4s sw (.A(i2), .B(i3), .Y(s23));
  yarcs_c2vb_x2_f4s sv (.A(s01), .B(s23), .Y(sy));
  yarcs_c2asym_x2_f2 xf (.A(gy), .B(hy), .Y(x1));
  yarcs_c2asym_x2_f4 xg (.A(sy), .B(x1), .Y(x2));
  yarcs_c2asym_x2_f4s xh (.A(x2), .B(hi), .Y(x3));
  yarcs_buf_x1 o3 (.A(x3), .Y(y3));
endmodule
