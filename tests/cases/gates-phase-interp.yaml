# Gate cases for every row of blocks/phase-interp/spec.yaml (tests/test_phase_interp.py): for a limit
# `edge` a figure `rel` past it must fail and `rel` inside must pass (built from the limit in spec.yaml;
# the limits themselves are held to the issue's table by brief-phase-interp.yaml). The monotonic row
# counts steps that are not > 0: 0 passes, one such step fails. The area row is an estimate until the
# block is laid out (never PASS); its gate is checked on a measured (non-estimate) figure.
rel: 1.0e-6
rows:
  dnl: {edges: [max]}
  inl: {edges: [max]}
  monotonic: {pass: [0], fail: [1, 64]}
  duty: {edges: [min, max]}
  supply_current: {edges: [max]}
  area: {edges: [max]}
