// yarcs ring: a four-stage micropipeline control ring, by hand.
// Ports (stable; read by the ring simulation): input start; outputs y0 y1 y2 y3, the
// four stage outputs c0..c3 through buffers.  Supplies VPWR/VGND are added by the flow
// (write_verilog -include_pwr_gnd); taps and fills by block/pnr.tcl.
//
// Stage i is a C2 of the request from stage i-1 and the inverted acknowledge from
// stage i+1 (nets nI = !cI).  The link from stage 3 back to stage 0 is an inverting
// link: its request and its acknowledge both pass an inverter, so stage 0 takes !c3
// as its request and stage 3 takes c0 (the acknowledge !c0, inverted) as its
// acknowledge input.  Stage 3 is the asymmetric C2 with that acknowledge on its plus
// input B: it rises on request and acknowledge, and falls when its request falls.
//   c0 = C(!c3, !c1)            yarcs_c2sym_f0
//   c1 = C(g01, !c2)            yarcs_c2wf_f0, g01 = c0 & (start | g01)
//   c2 = C(c1, !c3)             yarcs_c2vb_f0
//   c3 = c2 & (c0 | c3)         yarcs_c2asym_f0
// The request from stage 0 into stage 1 passes a second asymmetric C2 whose plus
// input B is `start`: while start is low g01 can only fall, once start is high g01 = c0.
//
// Start-up (block/ring_logic.py explores every initial level of every gate output
// and every interleaving; tests/test_ring.py):
// - The ring has no state where every gate holds once start is high: a ring of C2s
//   without the inverting link has four (0000, 0101, 1010, 1111 hold every stage),
//   and a gate that passes its input once start is high keeps each of them a resting
//   state while start is low too, so no gate on the start path alone can make the
//   start-up state unique.  The inverting link removes them.
// - While start is low, g01 falls the first time c0 is low and then stays low: stage
//   1 can then only fall, the ring drains to c0=1 c1=0 c2=0 c3=0, g01=0 (c0 = C(1,1)
//   rises; c1, c2 fall; stage 3 falls with its request).  That is the ONE state where
//   every gate rests, and every run from every initial state ends there (no cycle).
// - When start rises, g01 rises and the token at stage 0 runs: c1+ c2+ c3+ c0- ...
//   every stage toggles on every cycle and no state stops the ring.
// The observed outputs: c0 and c1 through buffers; c2 and c3 through asymmetric C2s
// whose plus input a tie holds high (tie-high; tie-low through an inverter), which
// pass them on (next Y = A & (1 | Y) = A), then buffers.
module yarcs_ring (start, y0, y1, y2, y3);
  input start;
  output y0, y1, y2, y3;
  wire c0, c1, c2, c3, n1, n2, n3, g01, hi, lo, hl, p2, p3;
  // the ring
  yarcs_c2sym_f0  s0 (.A(n3), .B(n1), .Y(c0));
  yarcs_c2asym_f0 gs (.A(c0), .B(start), .Y(g01));
  yarcs_c2wf_f0   s1 (.A(g01), .B(n2), .Y(c1));
  yarcs_c2vb_f0   s2 (.A(c1), .B(n3), .Y(c2));
  yarcs_c2asym_f0 s3 (.A(c2), .B(c0), .Y(c3));
  yarcs_inv_x2    i1 (.A(c1), .Y(n1));
  yarcs_inv_x2    i2 (.A(c2), .Y(n2));
  yarcs_inv_x4    i3 (.A(c3), .Y(n3));
  // the observed outputs
  yarcs_tiehi     th (.HI(hi));
  yarcs_tielo     tl (.LO(lo));
  yarcs_inv_x1    il (.A(lo), .Y(hl));
  yarcs_c2asym_f0 o2 (.A(c2), .B(hi), .Y(p2));
  yarcs_c2asym_f0 o3 (.A(c3), .B(hl), .Y(p3));
  yarcs_buf_x1    b0 (.A(c0), .Y(y0));
  yarcs_buf_x2    b1 (.A(c1), .Y(y1));
  yarcs_buf_x4    b2 (.A(p2), .Y(y2));
  yarcs_buf_x4    b3 (.A(p3), .Y(y3));
endmodule
