# crossrect: build the logic, run the rectifier at typical, run the tests and the sign-off

SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))

# ngspice's d_cosim runs the logic on Icarus 13's runtime, which refuses files from an older
# compiler, and some machines keep an older iverilog on PATH too
IVERILOG := $(shell for tool in $$(which -a iverilog); do $$tool -V 2>&1 | grep -q 'version 13' && { echo $$tool; break; }; done)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps rtl layout plots test typical signoff crossings passive records clean

all: rtl layout

# calibration logic for co-simulation (d_cosim with Icarus)
rtl: build/rtl/cal_ctrl.vvp

build/rtl/cal_ctrl.vvp: rtl/cal_ctrl.sv
	@test -n "$(IVERILOG)" || { echo "no Icarus Verilog 13 on PATH"; exit 1; }
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $<

# Python packages that the measurements, plots and tests import, in a virtual environment,
# because the distribution's python3 refuses pip
deps: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib
	touch $@

# drawn cells: one Magic script a cell, run in build/layout, writing NAME.mag and NAME.gds
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# Magic exits 0 when its script stops on an error, so its log is read too.
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@ build/layout/$*.mag
	cd build/layout && $(MAGIC) ../../$< </dev/null >$*.log 2>&1 || { tail -n 20 $*.log; exit 1; }
	! grep -iE '^error|error parsing|^Tcl error' build/layout/$*.log
	test -s $@

# measurement tests on synthetic waveforms
test: deps
	$(PYTHON) -m pytest -q tests

# whole rectifier at the typical corner, figures printed
typical: deps rtl layout
	for bench in startup active reverse; do \
	  signoff sim signoff/crossrect.toml $$bench --corner tt || exit 1; \
	done

# every configuration, whole; the drawn cells' and the detector's short configurations run on two
# cores each beside crossrect, and their logs are printed after it
signoff: deps rtl layout
	mkdir -p build
	for config in $(filter-out signoff/crossrect.toml,$(CONFIGS)); do \
	  signoff run -j 2 $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & \
	done; \
	signoff run signoff/crossrect.toml | tee build/signoff-crossrect.log; \
	wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  [ $$name = crossrect ] || cat build/signoff-$$name.log; \
	  tail -n 1 build/signoff-$$name.log | grep -qE 'SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

# a PNG of each drawn cell for the datasheet, doc/plots/CELL_layout.png
plots: layout
	for cell in $(LAYOUT_CELLS); do klayout -zz -rd cell=$$cell -r tools/plot_layout.py || exit 1; done

# each block's shortest bench at the crossings of the ranges, outside CI; writes doc/crossings.rst
crossings: deps rtl layout
	$(PYTHON) tools/crossings.py

# passive mode (EN held low) beside active mode at 2.5 and 3.3 V peak, 1 mA, at tt, outside CI;
# writes doc/passive.rst
passive: deps rtl layout
	$(PYTHON) tools/passive_table.py

# model records over the input and load ranges and many mismatch draws, outside CI, from the
# parameters of one model bench run at tt (without its whole-circuit run); writes
# doc/model_records.rst and its plots; without the circuit the run leaves model_agreement
# unmeasured, so signoff sim exits 1 and the parameter file is what is checked
records: deps rtl layout
	signoff sim signoff/crossrect.toml model --corner tt --at circuit=0 || \
	  test -s build/signoff/crossrect.sim.model/spec/model/tt_circuit_0.0/crossrect_model.params
	$(PYTHON) tools/model_records.py build/signoff/crossrect.sim.model/spec/model/tt_circuit_0.0/crossrect_model.params

clean:
	rm -rf build
