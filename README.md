# dervish-ring

Feedforward ring oscillators (FRO) and multi-feedforward rings (MFRO) on SkyWater SKY130
(1.8 V `sky130_fd_pr__nfet_01v8` / `pfet_01v8`), generated, simulated, laid out and checked (DRC, LVS,
extraction) with open tools; no block is signed off yet (each sign-off report names the rows it fails),
proving the oscillation **mode** (from the zero-crossing order of every phase) as well as
the frequency. The central block, **octal-sampler**, is an eight-stage MFRO [1,0,0,a4,0,a6,0]
giving eight phases 45 degrees apart (mode 3) for 1/4-rate samplers, with a 3-bit feedforward trim;
each phase leaves through one inverter fed from the antiphase ring node (sharp edges, duty near 50 %
at every corner, sized to drive a sampler clock buffer and, behind it, the next release's phase
interpolator).

Chain: Python mode model (port of Han's FRO/MFRO model, `docs/mode-model.md`) -> netlist
generators (hdl21 in its own venv, Jinja2 fallback) -> ngspice benches (start states, corners,
trim, Monte Carlo, transient noise) -> spec check (`blocks/<name>/spec.yaml`) -> Magic layout
written from Python -> DRC (Magic, KLayout), guard-ring rule, netgen LVS, extraction and
re-simulation -> views (LEF, Verilog-A compiled by OpenVAF, datasheet).

## Set-up on a fresh machine: two commands

    make test                          # creates .venv and .venv-hdl21, runs every test (CI: .ci/run)
    make signoff BLOCK=octal-sampler   # the main job: layout, DRC, LVS, extraction, spec pre/post layout

Needs on PATH: ngspice (45), magic (8.3), netgen, klayout, openvaf; the sky130A kit under
`$PDK_ROOT` (default /opt/pdk; `$PDK` names it). When `$PDK_ROOT/$PDK` does not exist, every `make` goal
that reads the kit stops before running anything with one line naming it (exit 2; `make setup`, `unmet`,
`trace` and `clean` do not read it), and so does every `dervish` command and `python -m dervish.*` main
(`dervish: error: no process kit ...`, exit 2). A layout with nothing in it (no transistor, an empty GDS, a
.mag of another technology) is never judged: the layout build refuses to leave one, and the DRC, guard-ring
and LVS steps fail on one ("nothing to judge"), never "0 errors" (issue 37, `tests/test_cannot_run.py`).
Python 3.11. Everything generated goes to `build/` (git-ignored). Simulations are cached by deck content in
`build/sim/` and run on all cores (`DERVISH_JOBS=N` caps it); every random draw has a fixed seed, so a deck
gives one waveform (the jitter bench's noise included, issue 42: `docs/jitter.md`, "Seeds"). Not mended: Magic
numbers the resistor nodes of `extresist` differently on each extraction, so a new extraction of the same layout
is a new frozen copy (`signoff/extract.frozen_netlist`) and its post-layout runs are simulated again (a second
`make test` in one checkout extracts again after the layout tests and re-runs the RC sign-off test's runs). The
mend belongs in `src/dervish/signoff/extract.py`, an extraction source: editing it moves the extraction key and
sets aside the RC full form's summary, which takes 2 h 43 min on 7 cores to make again.

How the benches simulate (issue 14, `reports/sim-throughput.md`, `make bench-sim`): the kit's FET models
only (a library derived at run time from the kit's combined one into `build/models/`: the same model cards
and the same seeded mismatch draws, loaded in 0.1 s instead of 8 s), KLU, a maximum time step of 5 ps on
the schematic and 6 ps on an extracted netlist, one OpenMP thread per ngspice. A transient starts at
block.yaml's `tstop_ns` (schematic) or `tstop_extracted_ns` and is run again 2x longer, up to three
times, while its period or phase order has not settled; a run whose period has settled at fewer than 50
maximum steps but whose phases have not is run again at half the step instead (`benches/tran.STEPS_PER_PERIOD`). Every ring run is measured twice, by the Python
edge code and by ngspice `.meas` in the deck (`templates/bench/meas.j2`); a disagreement beyond
`benches/measure.MEAS_TOL` stops the run (`MeasureMismatch`). Monte Carlo draws on the block's Monte Carlo
view, a finger per instance as in the layout (`templates/netlist/stage.j2`); every other schematic bench
and LVS use the merged nf=n netlist, the same circuit at half the device count.

A Monte Carlo counts only when its samples differ (issue 45, `benches/montecarlo.draw_gates`): two samples
whose every edge-order spacing agrees within 0.01 deg and whose frequencies agree within 1e-5 are one draw
(no mismatch drawn: the plain corner read in place of its `_mm` section, `mc_source` left out, one seed for
every sample), and then the mode, duty and phase-step rows fail whatever their figures; phase-interp's rows
over its Monte Carlo fail the same way when two samples' code steps all agree within 1e-3 LSB. The gate
checks that mismatch was drawn, not how much: the size is compared in CI with an independent deck
(tests/fixtures/c-mc-mismatch: plain ngspice, the kit's tt_mm, 1.312 deg rms over 8 samples; the short form
gives 1.516 deg on its Monte Carlo view, `tests/test_spec.py`, held within a factor 1.6 either way). The
full form's 40 samples alone (`benches.montecarlo.run_mc(octal-sampler, samples=40)`, run for issue 45; the
committed full report was made before the gate existed): 1.495 deg rms, gate passed; the two most alike samples
still differ by 0.67 deg in one step.

The period-jitter figure is held within a factor 1.33 either way of an impulse-sensitivity estimate made
from noiseless runs with charge impulses on each ring node (issue 46, `docs/jitter.md`); on the schematic
the ratio is 1.02 .. 1.05 (`dervish check octal-sampler --form short --rows period_jitter`). Reports made
before issue 46 (reports/octal-sampler-spec.md, reports/octal-sampler-spec-post-rc.md) name the earlier
hand estimate in their jitter lines and were not run again; the impulse-sensitivity estimate's figures on
the RC-extracted netlist are in `docs/jitter.md`, "On the RC-extracted netlist".

## What is not met yet

    make unmet                                          # one table: every spec row not passing in every full form
                                                        # spec.yaml `judged_on` names (schematic, RC-extracted), every
                                                        # deliverable of docs/brief.yaml whose checks are not met, every
                                                        # planted fault not shown caught; reads files only, exits 0
    make release                                        # an annotated tag; refused while `make unmet` holds a row
                                                        # (`dervish unmet --release` exits 1; make then reports it, exit 2)

Spec rows are read from the full forms' JSON summaries committed beside their reports
(`reports/<block>-spec.json`, `reports/<block>-spec-post-rc.json`, written by `make check FORM=full` and
`make check-post-rc`), keyed on the design (the block's netlist, block.yaml and the layout generator's
sources): a summary of another design counts as "not measured on this design". Test-decided entries
read the last `make test` run's JUnit XML (`build/test-results.xml`). `make signoff` and the datasheet
print PASS for a row only where those full forms pass on the current design: a form passes a row only when
its summary's stored verdict is `"pass": true` and its stored figure meets today's limit (a missing or
garbled verdict is a fail); a summary of an extracted netlist counts only when it was measured on today's
extraction (its `extraction_key`: `src/dervish/signoff/extract.py` and `templates/magic/extract_pex.tcl.j2`).
A row may stand at a release only when `reports/<block>-attempts.md` holds its section (`## <block>/<row>`,
`Analysis:`, `Best:`, and three `### Attempt N` with `Change:` and `Figure:`); it stays printed with its best
figure. The tests of the list itself hand it the test outcomes they judge by (tests/test_unmet.py), so no
test reads what an earlier `make test` left in `build/test-results.xml` (issue 41).

## Other targets

    make check BLOCK=octal-sampler [FORM=short|full]   # spec table; full form writes reports/<block>-spec.md and .json
    make check-post-rc BLOCK=octal-sampler              # the full form on the RC-extracted netlist: reports/<block>-spec-post-rc.md and .json
    make check BLOCK=octal-sampler CONFIG=cand.yaml FORM=full
                                                        # the same table for a design candidate (schematic only;
                                                        # cand.yaml: `based_on: <path to block.yaml>` plus overrides)
    make studies                                        # reports/octal-sampler-sizing.md, -duty.md, -wiring-budget.md, -mismatch.md, -attempts.md
    make bench-sim                                      # simulation throughput, old settings against new: reports/sim-throughput.md
    make faults                                         # every planted fault: caught or MISSED
    make trace                                          # every committed report re-rendered from its data file and
                                                        # compared with its text (no simulation; exit 1 on a difference)
    make layout | drc | lvs | pex | layout-report BLOCK=octal-sampler
    make datasheet | lef | va BLOCK=octal-sampler

## Commands (`.venv/bin/dervish`)

    dervish mode --alpha 1,0,0,0.46,0,1,0 [--dcgain 15] [--latch-rule mfile|physical] [--json]
    dervish mode --stages 4 --ff 0.6
    dervish modemap --alpha 1,0,0,a4,0,a6,0 --sweep a4=0:2:41 --sweep a6=0:2:41 -o build/map.png
    dervish netlist octal-sampler [--backend hdl21|jinja] [-o FILE]    # auto = hdl21 (an error without .venv-hdl21)
    dervish netlist --stages 5 --alpha 1,1.5,0,0 --wn 0.45 --wp 1.5 --l 0.25
    dervish sim octal-sampler [--corner tt --vdd 1.8 --temp 27] [--seeds 8] [--set a4=0.5,a6=1] [--code 3] [--netlist F] [--json]
    dervish check octal-sampler [--form short|full|post] [--rows ...] [--netlist F] [--config F] [--json]
    dervish check phase-interp [--form short|full] [--rows dnl,inl,...] [--netlist F] [--report reports/phase-interp-spec.md]
                                                       # the interpolator driven by octal-sampler's schematic at its picked
                                                       # trim code, all 64 codes in one circuit, INL/DNL/monotonic/duty/current
                                                       # (+ Monte Carlo of its own mismatch on replayed port waveforms);
                                                       # --netlist <its RC extraction>: driven by octal-sampler's RC extraction
    make signoff BLOCK=phase-interp                    # its layout, DRC, LVS, extraction, spec on both: reports/phase-interp-signoff.md
    make check-post-rc BLOCK=phase-interp              # the full form on both RC-extracted netlists
    dervish netlist phase-interp [--backend hdl21|jinja]
    python -m dervish.spec.interp_check mc [40]        # the full form's Monte Carlo alone: reports/phase-interp-mc.md
    make lef | va | datasheet BLOCK=phase-interp       # its views (docs/phase-interp-views.md)
    make pair FORM=short|full                          # octal-sampler + phase-interp, both RC-extracted: reports/phase-interp-pair[-short].md
    dervish accept [--form short|full]                 # model-versus-simulation acceptance, reports/
    dervish unmet [--release] [--json]                 # everything not met yet (make unmet)

## Blocks

| block | ring | mode | notes |
|---|---|---|---|
| octal-sampler | 8-stage MFRO [1,0,0,0.5,0,0.25+trim,0] | 3 (eight phases) | one-inverter output buffer per phase; laid out: DRC clean (Magic, KLayout), guard rings OK, LVS unique match; not signed off: reports/octal-sampler-signoff.md fails the supply-current row of the schematic full form (3.023 mA, reports/octal-sampler-spec.md) and the frequency row of the RC full form (1.390 GHz, reports/octal-sampler-spec-post-rc.md) |
| quad-clock | 4-stage FRO [1,1,0] | 1 (four phases) | schematic level |
| odd-five | 5-stage FRO [1,1.5,0,0] | 1 (five phases) | schematic level |
| octal-fourphase | 8-stage [1,1,0.5,0,0,0,0] | 2 (four phases) | the known four-phase case, kept as a counter-example |
| phase-interp | - (driven by octal-sampler) | - | 8-to-64-step phase interpolator: 3-bit sector mux + 8 thermometer legs (docs/phase-interp.md); laid out: DRC clean (Magic, KLayout), guard rings OK, LVS unique match (docs/phase-interp-layout.md); not signed off: reports/phase-interp-signoff.md fails its DNL, INL and duty rows after extraction at ss/125C/1.62V, and its full forms are not run; LEF, Verilog-A view, datasheet (docs/phase-interp-views.md); that report's post-layout column, the view and the datasheet are of the extraction before issue 36 ("After extraction" below) |

## After extraction (issue 36)

The RC-extracted netlist carries the resistance of every net (`extresist all`: the ring nodes and ports, vdd
and vss, the trim lines and the trim stacks' nodes), so a device's source contacts count as its drain
contacts do (docs/layout.md, "Extraction for simulation"). Until issue 36 only the ring nodes and ports
carried resistance, and octal-sampler's ring read 1.574 GHz at tt/27C/1.80V, code 3; with every net it runs
at 1.390 GHz, under the 1.5 GHz row: `make check-post-rc` (reports/octal-sampler-spec-post-rc.md, 45
conditions, 64 169 CPU-s, 2 h 43 min on 7 cores) lists it FAIL, and `make unmet` lists it with that figure.
The same run's tt trim table gives 1.519 GHz at code 4 (2.00 mA): a nominal code of 4 would meet the row
after extraction but moves every corner's picked code up, and the schematic full form's current row, already
3.023 mA against 3.0 mA at code 3, with it; that design change is not made here (both full forms would run
again).

Not re-run on the every-net extraction, so still of the earlier scope (resistance on the signal nets only,
supplies, trim lines and stack nodes lumped, nodes joined by less than 100 ohm merged): the phase-step study
(reports/octal-sampler-attempts.md), the mismatch decomposition's extracted part
(reports/octal-sampler-mismatch.md), and everything of phase-interp after extraction: its sign-off report's
post-layout column (reports/phase-interp-signoff.md), its Verilog-A view (blocks/phase-interp/phase_interp.va,
whose header says so), its datasheet (which names that extraction), the pair's report
(reports/phase-interp-pair-short.md) and the recorded runs CI compares the view with
(tests/cases/phase-interp-va.json). The reason is cost: one ring-driven run of phase-interp on the every-net
extractions of both blocks took 3975 CPU-s at tt and 3750 CPU-s at ss (the ff run was stopped unfinished),
and the sign-off, the view's characterisation, the datasheet's 8 Monte Carlo samples and the pair need about
twenty such runs. phase-interp's spec rows are listed by `make unmet` as not measured in either full form.
Those committed figures are optimistic. `make signoff BLOCK=phase-interp` was started here on the every-net
extractions (phase_interp.pex.rc.ac1315b74a4e driven by octal_sampler.pex.rc.1e7e722be5fe, the 2.6 ns
window). Its three ring-driven runs finished (4779-5241 CPU-s each), and the run was then stopped in its
Monte Carlo step, so no report was written. What those runs show (benches/interp.py figures() on their
windows):
- tt/27C/1.80V: DNL 1.285 LSB, INL 1.179 LSB, not monotonic, duty 47.4-50.6 %, at most 0.582 mA;
- ff/-40C/1.98V: DNL 1.141 LSB, INL 0.816 LSB, not monotonic;
- ss/125C/1.62V: no output edge within a period of ph0's edge at 15.2 ns, in the third code's
  window, where the measurement stops.

The block fails its DNL and monotonic rows after extraction at every one of these conditions. Its INL
row fails at tt. At ss it has no figure.

The throughput benchmark (reports/sim-throughput.md) was run again on the every-net extraction
(`make bench-sim`): on the RC decks the old settings took 742 .. 1197 CPU-s per deck against 53 .. 61
CPU-s for today's (ratio 14 .. 21), every figure within the benchmark's tolerances (tt: 1.39027 against
1.39005 GHz). CI runs the benchmark's schematic deck in both settings itself and reads the RC decks from
that report's data, which must name this checkout's extraction sources and today's settings
(tests/test_throughput.py).

## Repository

- `src/dervish/` - `model/`, `generators/`, `benches/`, `layout/`, `signoff/`, `views/`, `spec/`, `cli.py`
- `blocks/<name>/` - `block.yaml` (the one source of a block's parameters), netlist, `spec.yaml`, views, datasheet
- `templates/` - netlist and ngspice deck templates, Magic Tcl templates
- `docs/` - `mode-model.md` (derivations), `spec-review.md` (limits), `layout.md` (placement), `duty.md` (the output buffer and the current row)
- `reports/` - short Markdown reports with the figures behind each claim; each report (and each
  `blocks/<name>/datasheet.md`) is published with its data: `<name>.data.json` beside it names the pure
  function that renders it (`dervish.views.trace`), so every figure traces to that file
- `tests/` - pytest; `tests/cases/` inputs the project wrote itself
