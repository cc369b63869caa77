# Figures not yet met

The ONE list of figures yarcs does not meet yet. CI prints it on every run; nothing
else is skipped anywhere. No release is cut while this list holds a row.

| # | figure | target | measured | issue |
|---|--------|--------|----------|-------|
| 1 | yarcs_c2wf_f0 keeper margin: largest keeper W/L the stacks still overpower / drawn W/L, worst of 20 conditions (build/keeper/margin.json) | >= 1.5 (spec.yaml keeper_margin.min_margin) | 1.13 at sf_n40C_3v00, Y fall (p stack against MNK: limit W/L 0.476, drawn 0.42); the Y rise (n stack against MPK) >= 6.07 everywhere | issue 6 |
