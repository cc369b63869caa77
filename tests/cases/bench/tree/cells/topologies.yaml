cells:
  yarcs_tap: {kind: tap}
  yarcs_ca_f0: {kind: logic, cdl: cells/cdl/yarcs_ca_f0.cdl, statetable: {table: "A B : IQ : IQ"}}
  yarcs_cb_f0: {kind: logic, cdl: cells/cdl/yarcs_cb_f0.cdl, statetable: {table: "A B : IQ : IQ"}}
  yarcs_inv_x1: {kind: logic, cdl: cells/cdl/yarcs_inv_x1.cdl, function: {Y: "!A"}}
