Inputs of tests/test_bench.py, written by hand: the logs of a `make bench` run of a made-up
library (two C-elements of 8 and 12 devices, one inverter, a tap) at two corners, before
(old/) and after (new/), and the new side's tree (spec.yaml, cell list, CDLs, GAPS.md,
report/measured.yaml).  Every CPU figure is a whole number so that the test's own sums
are exact.
