# Generator case: the weak-feedback C2's entry (cells/topologies.yaml) with the keeper at
# L 0.75 um (yarcs_c2wf_f0_keeper_l075.cdl); no kit names, so no kit is needed to build it.
library_prefix: yarcs_
row_w: {n: 0.84, p: 1.40}
cells:
  yarcs_c2wf_f0:
    kind: logic
    cdl: tests/cases/generators/yarcs_c2wf_f0_keeper_l075.cdl
    statetable: {table: "A B : IQ : IQ", next_state: "A&B | IQ&(A|B)", output: {Y: IQ}}
    keeper: [MNK, MPK]
    pins: {input: [A, B], output: [Y], power: [VPWR, VGND], bulk: [VPB, VNB]}
