# Hand-written result fixture for the spec rows' aggregation (tests/test_aggregation.py): three
# conditions of a trim sweep (two codes each), start-up runs and Monte Carlo samples, with figures
# chosen so that a wrong aggregate (min for max, mean for rms, the nominal code for the picked one,
# one edge kind for both) gives a different number than the right one.
trim:
  picked: {tt/27C/1.80V: 4, ss/125C/1.62V: 6, ff/-40C/1.98V: 1}
  table:
    tt/27C/1.80V:
      "4": {idd_a: 2.00e-3, duty: [0.50, 0.51], status: oscillating, mode: 3, idd_load_a: 0.3e-3}
      "1": {idd_a: 1.50e-3, duty: [0.49, 0.50], status: oscillating, mode: 3, idd_load_a: 0.3e-3}
    ss/125C/1.62V:
      "4": {idd_a: 1.20e-3, duty: [0.47, 0.52], status: oscillating, mode: 3, idd_load_a: 0.2e-3}
      "6": {idd_a: 1.40e-3, duty: [0.46, 0.53], status: oscillating, mode: 3, idd_load_a: 0.2e-3}
    ff/-40C/1.98V:
      "4": {idd_a: 3.30e-3, duty: [0.505, 0.515], status: oscillating, mode: 3, idd_load_a: 0.4e-3}
      "1": {idd_a: 2.70e-3, duty: [0.495, 0.555], status: oscillating, mode: 3, idd_load_a: 0.4e-3}
# expected: supply current = 2.70 mA (max over the picked codes; not 1.40 (min), not 3.30 (nominal code 4))
# duty over picked codes, start-up runs and MC: min 0.44 (start-up), max 0.555 (ff code 1)
startup:
  tt/27C/1.80V:
    - {seed: op, status: oscillating, mode: 3, duty: [0.50, 0.44]}
    - {seed: 1, status: latched, mode: 0, duty: [0.0, 1.0]}
mc:
  samples: 2
  cond: tt_mm/27C/1.80V
  runs:
    - {seed: 1, status: oscillating, mode: 3, duty: [0.48, 0.52], spacing_err_deg: [3.0, -3.0]}
    - {seed: 2, status: oscillating, mode: 3, duty: [0.49, 0.50], spacing_err_deg: [4.0, -4.0]}
# phase step: rms of (3, -3, 4, -4) = sqrt(12.5) = 3.5355 (mean |e| 3.5, max 4, rms of sample rms alike)
