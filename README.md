# dervish-ring

Feedforward ring oscillators (FRO) and multi-feedforward rings (MFRO) on SkyWater SKY130
(1.8 V `sky130_fd_pr__nfet_01v8` / `pfet_01v8`), generated, simulated and signed off with open
tools, proving the oscillation **mode** as well as the frequency.

Chain: Python mode model (port of Han's FRO/MFRO model) -> netlist generators (hdl21, Jinja2
fallback) -> ngspice benches -> spec check -> Magic layout -> DRC / LVS / extraction ->
views (LEF, Verilog-A, datasheet).

## Set-up on a fresh machine: two commands

    make test                          # creates .venv (and .venv-hdl21), runs every test
    make signoff BLOCK=octal-sampler   # the main job: benches, spec, layout, DRC, LVS, extraction

Needs ngspice, Magic, netgen, KLayout, OpenVAF on PATH and the sky130A kit under `$PDK_ROOT`.

## Commands

    dervish mode --alpha 1,0,0,0.46,0,1,0 [--dcgain 15] [--json]
    dervish mode --stages 4 --ff 0.6
    dervish modemap --alpha 1,0,0,a4,0,a6,0 --sweep a4=0:2:41 --sweep a6=0:2:41 -o build/map.png
    dervish netlist octal-sampler [--backend hdl21|jinja] [-o FILE]
    dervish netlist --stages 5 --alpha 1,1.5,0,0 --wn 0.42 --wp 1.5 --l 0.25

(`.venv/bin/dervish`, or `python -m dervish` inside the venv.)

## Layout of the repository

- `src/dervish/` - the package: `model/`, `generators/`, `benches/`, `layout/`, `signoff/`, `views/`, `spec/`
- `blocks/<name>/` - `block.yaml` (the one source of a block's parameters), committed netlist, spec, views
- `templates/` - ngspice decks and netlist templates, Magic Tcl templates
- `docs/` - derivations (`mode-model.md`), spec review
- `reports/` - short Markdown reports with the figures behind each claim
- `tests/` - pytest; `tests/cases/` inputs the project wrote itself
