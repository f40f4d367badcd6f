# Gate cases for every row of blocks/octal-sampler/spec.yaml (tests/test_gates.py): for a limit
# `edge` a figure `rel` past it must fail and `rel` inside must pass (the value is built from the
# limit in spec.yaml, so these cases hold whatever the limit is; the limits themselves are held to
# the brief by brief-octal-sampler.yaml). The mode row takes its offending modes as listed.
rel: 1.0e-6
rows:
  mode: {pass: [3], fail: [2, 4, 0]}     # 0 = latched or irregular (spec.check.mode_figure)
  model_margin: {edges: [min]}
  frequency: {edges: [min]}
  supply_current: {edges: [max]}
  duty: {edges: [min, max]}              # one phase below 45 %, one above 55 %, the other end inside
  phase_step_error: {edges: [max]}
  period_jitter: {edges: [max]}
  area: {edges: [max]}
