# dervish-ring. `make test` and `make signoff BLOCK=octal-sampler` do all set-up themselves.
SHELL := /bin/bash
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
BLOCK ?= octal-sampler
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

.PHONY: setup test test-fast clean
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

# the README's test command; CI runs it through .ci/run
test: setup
	$(PY) -m pytest -p no:cacheprovider tests

clean:
	rm -rf build
