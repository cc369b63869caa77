| # | item | kind | what | devices | target | measured | issue |
|---|------|------|------|---------|--------|----------|-------|
| 1 | `yarcs_ca_f2` | sequential | a folded C-element | 16 | built | not built | 1 |
| 2 | `yarcs_inv_x8` | combinational | a larger inverter | 2 | built | not built | 1 |
| 3 | critical charge | measurement | not a cell | – | built | not built | 1 |
