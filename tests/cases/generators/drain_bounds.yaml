# Drain-area bounds counted by hand (tests/test_drain_bound.py against generators/logic.py
# drain_bound): the least source/drain area of one net on one diffusion type over every
# single-strip arrangement of a cell's fingers, um2.
#
# Lengths, from the rule table (rules/sky130_hv.py):
#   end region (one gate, contacted):      licon.11 + licon.1 + licon.5c = 0.055 + 0.17 + 0.06 = 0.285 um
#   middle region (two gates, contacted):  2 x licon.11 + licon.1       = 0.11 + 0.17        = 0.28 um
#   middle region, fingers of unequal W:   poly.7 + poly.4 = 0.25 + 0.075 = 0.325 um of the narrower W,
#                                          plus poly.7 = 0.25 um of the difference in W
# A region touches at most two gates: n terminals on the net need at least n/2 regions.
cases:
  - {cell: yarcs_inv_x1, net: Y, type: n, um2: 0.2394,
     count: "MN0, one finger of 0.84: one end region, 0.285 x 0.84"}
  - {cell: yarcs_inv_x1, net: Y, type: p, um2: 0.3990,
     count: "MP0, one finger of 1.40: one end region, 0.285 x 1.40"}
  - {cell: yarcs_inv_x2, net: Y, type: n, um2: 0.2352,
     count: "MN0, two fingers of 0.84 (W 1.68), one terminal each: one middle region, 0.28 x 0.84"}
  - {cell: yarcs_inv_x2, net: Y, type: p, um2: 0.3920,
     count: "MP0, two fingers of 1.40 (W 2.80): one middle region, 0.28 x 1.40"}
  - {cell: yarcs_c2sym_f0, net: YB, type: n, um2: 0.2352,
     count: "MNB1 and MNY, one finger of 0.84 each: one middle region, 0.28 x 0.84"}
  - {cell: yarcs_c2sym_f0, net: YB, type: p, um2: 0.3920,
     count: "MPB1 and MPY, one finger of 1.40 each: one middle region, 0.28 x 1.40"}
  - {cell: yarcs_c2sym_f2, net: YB, type: n, um2: 0.2352,
     count: "MNB1 and MNY, two fingers of 0.42 each, four terminals: two middle regions, 2 x 0.28 x 0.42 (as F0)"}
  - {cell: yarcs_c2sym_f2, net: YB, type: p, um2: 0.3920,
     count: "MPB1 and MPY, two fingers of 0.70 each: two middle regions, 2 x 0.28 x 0.70 (as F0)"}
  - {cell: yarcs_c2asym_f2n, net: Y, type: n, um2: 0.1176,
     count: "MN0, two fingers of 0.42: one middle region, 0.28 x 0.42"}
  - {cell: yarcs_c2asym_f2n, net: Y, type: p, um2: 0.3990,
     count: "MP0, one finger of 1.40 (p not folded): one end region, 0.285 x 1.40"}
  - {cell: yarcs_c2wf_f0, net: YB, type: n, um2: 0.2415,
     count: "MNB 0.84 and the keeper MNK 0.42: one middle region of unequal W, 0.325 x 0.42 + 0.25 x 0.42"}
  - {cell: yarcs_c2wf_f2, net: YB, type: n, um2: 0.2373,
     count: "MNB two fingers of 0.42, MNK 0.42: three terminals, one middle 0.28 x 0.42 and one end 0.285 x 0.42"}
  - {cell: yarcs_c2wf_f2p, net: YB, type: p, um2: 0.3157,
     count: "MPB two fingers of 0.70, MPK 0.42: the MPB pair in a middle, 0.28 x 0.70 = 0.196, MPK at an end,
             0.285 x 0.42 = 0.1197; the other pairing (MPB with MPK, 0.325 x 0.42 + 0.25 x 0.28 = 0.2065, and
             the other MPB finger at an end, 0.285 x 0.70 = 0.1995) gives 0.406, the larger"}
