# The two set-up commands of the README: `make study` runs the main job on the default
# cells (the study, the Liberty, and the report of both), `make test` passes the tests.
# Both make the venv .venv first.
PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
PY := $(VENV)/bin/python
LIB ?= build/lib/tt/foldscan_tt_025C_1v80.lib

.PHONY: study liberty libcheck report test signoff synth synth-kit map sta paths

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

# Map the synchroniser with Yosys and check the result
# Yosys scripts take no variables, so LIB and the output's name are written into a copy of the script.
synth:
	$(MAKE) -s map NAME=sync2 LIB=$(LIB) CELL=foldscan_dlatch

# The same synchroniser on the kit's latch, from the kit cells' Liberty
synth-kit:
	$(MAKE) -s map NAME=sync2_kit LIB=build/lib/tt/foldscan_kit_tt_025C_1v80.lib CELL=sky130_fd_sc_hd__dlxtp_1

map:
	mkdir -p build/synth
	rm -f build/synth/$(NAME).log build/synth/$(NAME).stat build/synth/$(NAME).v
	sed 's|build/lib/tt/foldscan_tt_025C_1v80.lib|$(LIB)|g; s|build/synth/sync2\.|build/synth/$(NAME).|g' synth/sync2.ys > build/synth/$(NAME).ys
	yosys -q -l build/synth/$(NAME).log -s build/synth/$(NAME).ys || { tail -n 20 build/synth/$(NAME).log; exit 1; }
	cat build/synth/$(NAME).stat
	$(PYTHON) synth/check.py build/synth $(NAME) $(CELL)

# Time the mapped synchroniser with OpenSTA
sta:
	mkdir -p build/sta
	rm -f build/sta/sync2_*
	sta -no_init -no_splash -exit sta/sync2.tcl

# Compare the timed paths with one ngspice run of the mapped netlist, on each latch
paths: $(PY)
	$(PY) -m foldscan.paths
	$(PY) -m foldscan.paths --cell sky130_fd_sc_hd__dlxtp_1 --netlist build/synth/sync2_kit.v
