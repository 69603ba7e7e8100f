# The two set-up commands of the README: `make study` runs the main job on the default
# cells, `make test` passes the tests. Both make the venv .venv first.
PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
PY := $(VENV)/bin/python

.PHONY: study report test signoff

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $(PY)

study: $(PY)
	$(PY) -m foldscan study

test: $(PY)
	$(PY) -m pytest -q

signoff: $(PY)
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/foldscan.toml
