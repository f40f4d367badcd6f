# The brief's table for octal-sampler (issue 13 section 2), written from the brief's text; the
# checker is held to it by tests/test_gates.py (limits equal to blocks/octal-sampler/spec.yaml; the
# forms of dervish.spec.check at least as wide as below). Numbers written with an exponent sign:
# YAML 1.1 reads 1.5e9 as text.
block: octal-sampler
rows:
  mode: {equals: 3}                      # mode 3 in every corner, start state and MC sample
  model_margin: {min: 1.2}
  frequency: {min: 1.5e+9}               # at tt / 27 C / 1.8 V
  supply_current: {max: 3.0e-3}
  duty: {min: 0.45, max: 0.55}
  phase_step_error: {max: 2.0}           # deg rms over 40 MC runs
  period_jitter: {max: 2.0e-12}
  area: {max: 0.01}                      # mm^2
# what each checker form must cover at least; a form the brief names here must exist in the checker.
# short: CI's form on the schematic; post: CI's and `make signoff`'s form on the RC-extracted netlist
# (issue 14: no cut of the spec's starts, jitter corners or Monte Carlo count)
forms:
  short:
    conditions: [[tt, 1.80, 27], [ss, 1.62, 125], [ff, 1.98, -40]]
    mc_samples_min: 8
    random_starts_min: 8
    starts: [op, symmetric]
    jitter_at: [[tt, 1.80, 27], [ss, 1.62, 125], [ff, 1.98, -40]]
  post:
    conditions: [[tt, 1.80, 27], [ss, 1.62, 125], [ff, 1.98, -40]]
    mc_samples_min: 8
    random_starts_min: 8
    starts: [op, symmetric]
  full:
    process: [tt, ff, ss, sf, fs]
    vdd: [1.62, 1.80, 1.98]
    temp: [-40, 27, 125]
    mc_samples_min: 40
    random_starts_min: 8
    starts: [op, symmetric]              # the operating-point and symmetric starts beside the random ones
    jitter_at: [[tt, 1.80, 27], [ss, 1.62, 125], [ff, 1.98, -40]]   # tt and the two extremes
# the forms the rows are judged on: the full form on the schematic and on the RC-extracted netlist
judged_on:
  - {netlist: schematic, form: full}
  - {netlist: rc, form: full}
