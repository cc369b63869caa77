corners:
  tt_025C_3v30: {models: tt}
  ss_100C_3v00: {models: ss}
bench:
  base_rev: 0000000
  ci_minutes_max: 60
  marginal_frac_max: 0.2
  scaling:
    - {steps: "^flow\\.drc$", power: 2}
