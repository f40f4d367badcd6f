# dervish-ring. `make test` and `make signoff BLOCK=octal-sampler` do all set-up themselves.
SHELL := /bin/bash
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
BLOCK ?= octal-sampler
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

# goals that read the process kit stop before anything runs, with one line and exit 2, when $(PDK_ROOT)/$(PDK)
# does not exist (setup, unmet, trace and clean do not read it)
KIT_GOALS := test test-fast signoff check check-post-rc release studies faults layout drc lvs pex layout-report \
  lef va datasheet pair bench-sim
ifneq ($(filter $(KIT_GOALS),$(MAKECMDGOALS)),)
ifeq ($(wildcard $(PDK_ROOT)/$(PDK)/.),)
$(error no process kit '$(PDK)' under $(PDK_ROOT) (set PDK and PDK_ROOT; $(PDK_ROOT)/$(PDK) does not exist))
endif
endif

.PHONY: setup test test-fast clean signoff check accept faults
setup: $(VENV)/.stamp

$(VENV)/.stamp: requirements.txt pyproject.toml
	@command -v $(PYTHON) >/dev/null || { echo "need $(PYTHON)"; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	@# the package runs from src/ (a .pth entry) with a `dervish` launcher: no build backend needed
	echo "$(CURDIR)/src" > $$($(PY) -c 'import sysconfig; print(sysconfig.get_paths()["purelib"])')/dervish-src.pth
	printf '#!%s\nimport sys\nfrom dervish.cli import main\nsys.exit(main())\n' "$(CURDIR)/$(PY)" > $(VENV)/bin/dervish
	chmod +x $(VENV)/bin/dervish
	touch $@

# the README's test command; CI runs it through .ci/run. The JUnit XML is what `make unmet` reads.
JUNIT := build/test-results.xml
test: setup
	@mkdir -p build
	$(PY) -m pytest -p no:cacheprovider --durations=40 --junitxml=$(JUNIT) tests

# the main job: layout, DRC, guard ring, LVS, extraction, spec on schematic and extracted netlist
signoff: setup hdl21
	$(PY) -m dervish.spec.signoff $(BLOCK)

# the spec table alone (FORM=short|full); reports/<block>-spec.md from the full form
FORM ?= short
# CONFIG=<file>.yaml (block.yaml overrides, `based_on: block.yaml`) checks a design candidate instead
CONFIG ?=
check: setup
	$(PY) -m dervish check $(BLOCK) --form $(FORM) $(if $(CONFIG),--config $(CONFIG)) \
	  $(if $(filter full,$(FORM)),--report reports/$(BLOCK)$(if $(CONFIG),-$(basename $(notdir $(CONFIG))))-spec.md)

# the full form on the RC-extracted netlist of the current layout: reports/<block>-spec-post-rc.md and .json
.PHONY: check-post-rc
check-post-rc: setup
	net=$$($(PY) -c 'from dervish.signoff.extract import frozen_netlist; print(frozen_netlist("$(BLOCK)", rc=True)[0])' | tail -1) \
	  && $(PY) -m dervish check $(BLOCK) --form full --netlist $$net --report reports/$(BLOCK)-spec-post-rc.md

# everything not met yet (spec rows in every judged full form, the brief's deliverables, planted faults);
# reads files only, never simulates; a listing, so it always exits 0
.PHONY: unmet release
unmet: setup
	-@$(PY) -m dervish unmet

# an annotated tag, refused while `make unmet` lists a row that is not out of reach (`dervish unmet --release`
# exits 1, make then fails with 2)
# (reports/<block>-attempts.md: hand analysis and three recorded attempts)
VERSION ?= v$(shell sed -n 's/^version = "\(.*\)"/\1/p' pyproject.toml)
release: setup
	$(PY) -m dervish unmet --release
	git tag -a $(VERSION) -m "dervish-ring $(VERSION): make unmet lists no row that is not out of reach"

# design studies behind the octal-sampler sizing (issues 5, 15): reports/octal-sampler-sizing.md, -duty.md, -wiring-budget.md,
# -mismatch.md, -attempts.md
.PHONY: studies
studies: setup
	$(PY) -m dervish.studies.sizing
	$(PY) -m dervish.studies.duty
	$(PY) -m dervish.studies.wiring
	$(PY) -m dervish.studies.mismatch
	$(PY) -m dervish.studies.phase_step

# every planted fault, one line each (fault, check, caught / MISSED); exits 1 on any MISSED
faults: setup
	$(PY) -m dervish.faults

clean:
	rm -rf build

# --- hdl21 venv ---
# hdl21 runs in its own venv (its wheel installs a top-level package `tests` that would shadow
# ours); generators/hdl21_backend.py runs it as a subprocess. A failed install is an error: the venv
# is removed again and make stops (the netlist backend "auto" needs hdl21; nothing falls back).
HDL21_VENV := .venv-hdl21
.PHONY: hdl21
hdl21: $(HDL21_VENV)/.stamp
$(HDL21_VENV)/.stamp: requirements-hdl21.txt
	rm -rf $(HDL21_VENV)
	$(PYTHON) -m venv $(HDL21_VENV) && $(HDL21_VENV)/bin/python -m pip install -q -r requirements-hdl21.txt \
	  && $(HDL21_VENV)/bin/python -c 'import hdl21, sky130_hdl21' && touch $@ \
	  || { rm -rf $(HDL21_VENV); echo "ERROR: could not install hdl21 into $(HDL21_VENV) (requirements-hdl21.txt)" >&2; exit 1; }
test: hdl21

# --- layout and sign-off ---
# Generated layout and sign-off of one block (BLOCK=octal-sampler); everything goes to build/.
#   layout: Python writes Magic Tcl (templates/magic/), Magic paints .mag + GDS (build/layout/$(BLOCK)/)
#   drc:    Magic drc(full) + KLayout sky130A_mr.drc (feol, beol, offgrid) + the guard-ring rule; zero required
#   lvs:    Magic extraction + netgen against the Jinja2 schematic netlist; unique match required
#   pex:    extracted netlists for simulation (C and RC), area, phase-node capacitances
#   layout-report: reports/$(BLOCK)-layout.md from a fresh run of all of the above
.PHONY: layout drc lvs pex layout-report
layout: setup
	$(PY) -m dervish.signoff layout --block $(BLOCK)
drc: setup
	$(PY) -m dervish.signoff drc --block $(BLOCK)
lvs: setup
	$(PY) -m dervish.signoff lvs --block $(BLOCK)
pex: setup
	$(PY) -m dervish.signoff pex --block $(BLOCK)
layout-report: setup
	$(PY) -m dervish.signoff report --block $(BLOCK)
# --- end layout and sign-off ---

# --- views ---
# Hand-over views of a block (BLOCK=octal-sampler): generated intermediates go to build/views/.
#   lef:       Magic `lef write` on the generated layout -> blocks/$(BLOCK)/<cell>.lef (checked against ports, bbox)
#   va:        Verilog-A model from the mode model + fit to the trim bench -> blocks/$(BLOCK)/<cell>.va,
#              compiled by OpenVAF into build/views/ and compared with the transistor-level block
#              (phase-interp: the measured phase per code, per corner, from its post-layout runs; their record for
#              CI in tests/cases/phase-interp-va.json)
#   datasheet: blocks/$(BLOCK)/datasheet.md and datasheet/*.png from measured results only
.PHONY: lef va datasheet
lef: setup
	$(PY) -m dervish.views lef --block $(BLOCK)
va: setup
	$(PY) -m dervish.views va --block $(BLOCK)
datasheet: setup
	$(PY) -m dervish.views datasheet --block $(BLOCK)

# octal-sampler + phase-interp, both RC-extracted, as one system (FORM=short|full): reports/phase-interp-pair[-short].md
.PHONY: pair
pair: setup
	$(PY) -m dervish.spec.pair --form $(FORM)
# --- end views ---

# --- traceable reports (issue 16) ---
# every committed report (reports/*.md, blocks/*/datasheet.md) re-rendered from the data file published
# beside it (<name>.data.json) and compared with its text; no simulation. Exit 1 if any report differs.
.PHONY: trace
trace: setup
	$(PY) -m dervish.views.trace

# --- simulation throughput (issue 14) ---
# the settings before issue 14 against today's on fixed decks: reports/sim-throughput.md
.PHONY: bench-sim
bench-sim: setup
	$(PY) -m dervish.benches.throughput
