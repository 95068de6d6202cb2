# Tutrix build: leaf netlists, back-end gate netlist, tests
SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))

.PHONY: all netlists schematics backend ramp-tt test pytest signoff clean
all: netlists backend cosim

netlists: $(NETLISTS)

# leaf schematics, typed out by the scripts beside them
schematics:
	cd xschem && $(PYTHON) slice_cells.py && $(PYTHON) bias_cells.py

# xschem exits non-zero on some good runs, so the netlist itself is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $${HOME:-/tmp}/.xschem
	@rm -f $@
	-@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -qi "subckt $* " $@ || { echo "xschem gave no netlist for $*"; cat build/xschem/$*.log; exit 1; }
	@echo "netlisted $*"

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# one ramp at typical, printed
ramp-tt: all
	signoff sim signoff/tutrix.toml ramp --corner tt

# every configuration, whole; the open items are printed first
signoff: all
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: all pytest signoff

clean:
	rm -rf build

# back end
BACKEND_PORTS := VDD VSS CLK PD BIASOK BYP T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 D0 D1 D2 D3 READY BYPQ

backend: build/backend/tutrix_backend.v build/backend/tutrix_backend.spice

# abc hangs when TERM is unset and TMPDIR is long
build/backend/tutrix_backend.v: rtl/tutrix_backend.sv flow/synth.tcl
	@mkdir -p build/backend
	TMPDIR=/tmp yosys -q -l build/backend/synth.log -c flow/synth.tcl

build/backend/tutrix_backend.spice: build/backend/tutrix_backend.v scripts/gates2spice.py
	$(PYTHON) scripts/gates2spice.py $< --kit $(HD_SPICE) --ports "$(BACKEND_PORTS)" -o $@

.PHONY: cosim
cosim: build/backend/tutrix_backend.vvp

build/backend/tutrix_backend.vvp: rtl/tutrix_backend.sv
	@mkdir -p build/backend
	printf '`timescale 1ns/1ps\n' > build/backend/timescale.sv
	iverilog -g2012 -o $@ build/backend/timescale.sv $<

pytest:
	$(PYTHON) -m pytest -q tests
