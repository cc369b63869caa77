# Figures not yet met

The ONE list of figures yarcs does not meet yet. CI prints it on every run; nothing
else is skipped anywhere. No release is cut while this list holds a row.

| # | figure | target | measured | issue |
|---|--------|--------|----------|-------|
