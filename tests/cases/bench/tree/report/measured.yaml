ci_run_time_s: 1200
ci_cores: 2
ci_run_time_s_8_cores: 400
ci_date: 2026-12-17
