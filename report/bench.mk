# The sign-off cost benchmark (report/bench.py): report/BENCH.md.
#   make bench        the method before (spec.yaml bench.base_rev) and HEAD, each as CI runs
#                     them (`make all`, `make test`), side by side on half of the cores each,
#                     instrumented from outside (build/bench/{old,new}: make.jsonl, test.jsonl,
#                     tool.jsonl), then the report: per step, per cell and corner, per device,
#                     the marginal cost of a cell, the projection for GAPS.md's library
#   make bench-table  the report again from the last run's logs
# Speed is shown here only, never by a timed test.
.PHONY: bench bench-table
bench: setup
	$(PY) -m report.bench run --out $(BUILD)/bench
	$(PY) -m report.bench table --logs $(BUILD)/bench --out report/BENCH.md

bench-table:
	$(PY) -m report.bench table --logs $(BUILD)/bench --out report/BENCH.md
