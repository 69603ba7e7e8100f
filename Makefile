# The two set-up commands of the README: `make study` runs the main job on the default
# cells (the study, the Liberty, and the report of both), `make test` passes the tests.
# Both make the venv .venv first.
PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
PY := $(VENV)/bin/python

.PHONY: study liberty libcheck report test signoff

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $(PY)

study: $(PY)
	$(PY) -m foldscan study --no-report
	$(PY) -m foldscan liberty
	$(PY) -m foldscan report

liberty: $(PY)
	$(PY) -m foldscan liberty

# OpenSTA and Yosys must read every written library without a warning
libcheck:
	sta -no_init -no_splash -exit sta/read_libs.tcl
	set -e; for lib in build/lib/*/*.lib; do \
	  yosys -q -p "read_liberty -lib $$lib" > build/yosys-read.log 2>&1 || { cat build/yosys-read.log; exit 1; }; \
	  if grep -i -E "warning|error" build/yosys-read.log; then exit 1; fi; \
	  echo "yosys: $$lib read"; \
	done

test: $(PY)
	$(PY) -m pytest -q

signoff: $(PY)
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/foldscan.toml
