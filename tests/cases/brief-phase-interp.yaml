# The issue's table for phase-interp (issue 18), written from the issue's text; the checker is held to it
# by tests/test_phase_interp.py (limits equal to blocks/phase-interp/spec.yaml; the forms of
# dervish.spec.interp_check at least as wide as below). Numbers written with an exponent sign.
block: phase-interp
rows:
  dnl: {max: 0.5}              # LSB, rising edge, every code, tt / ss/125/1.62 / ff/-40/1.98 and every MC sample
  inl: {max: 1.0}              # LSB, same conditions
  monotonic: {equals: 0}       # steps not > 0
  duty: {min: 0.45, max: 0.55}
  supply_current: {max: 1.0e-3}
  area: {max: 0.005}           # mm^2
forms:
  short:
    conditions: [[tt, 1.80, 27], [ss, 1.62, 125], [ff, 1.98, -40]]
    mc_samples_min: 8
  full:
    process: [tt, ff, ss, sf, fs]
    vdd: [1.62, 1.80, 1.98]
    temp: [-40, 27, 125]
    mc_samples_min: 40
# judged on the full form on the schematic and, after issue 19, on the RC-extracted netlist
judged_on:
  - {netlist: schematic, form: full}
  - {netlist: rc, form: full}
