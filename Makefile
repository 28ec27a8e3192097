# snogmc build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
HD_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CONFIG := signoff/snogmc.toml
PYTHON ?= python3

CELLS := gm gmq bias wake
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_SOURCES := $(wildcard xschem/*.sch xschem/*.sym)

.PHONY: all views netlists seq seq-bench layout test signoff crossings clean
.NOTPARALLEL:

# Run the section at the typical corner
all: views
	signoff sim $(CONFIG) system --corner tt

views: netlists seq layout

netlists: $(NETLISTS) build/xschem/bias_cell.spice

# xschem needs its folder in HOME, and runs one at a time
build/xschem/%.spice: xschem/%.sch $(XSCHEM_SOURCES)
	mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
		-o ../build/xschem $*.sch
	test -s $@

# Bias cell as a subcircuit for the gm configuration's bench, where it is not a listed cell
build/xschem/bias_cell.spice: build/xschem/bias.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@
	grep -q '^\.subckt bias ' $@

seq: build/seq/snogmc_seq.spice

build/seq/snogmc_seq.v: rtl/snogmc_seq.sv synth/snogmc_seq.tcl
	mkdir -p build/seq
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -q -l build/seq/yosys.log -c synth/snogmc_seq.tcl

build/seq/snogmc_seq.spice: build/seq/snogmc_seq.v scripts/gate_to_spice.py
	$(PYTHON) scripts/gate_to_spice.py build/seq/snogmc_seq.v $(HD_SPICE) -o $@

# Drawn gm, written from a clean folder so that no old cell is loaded
layout: build/layout/gm.gds

build/layout/gm.gds: layout/gm.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/gm.tcl
	test -s $@

# Sequencer testbench on the RTL and on the gate netlist
seq-bench: build/seq/snogmc_seq.v
	@echo "seq-bench: RTL"
	iverilog -g2012 -o build/seq/tb_rtl.vvp tb/snogmc_seq_tb.sv rtl/snogmc_seq.sv
	vvp -n build/seq/tb_rtl.vvp
	@echo "seq-bench: gate netlist"
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/seq/tb_gate.vvp tb/snogmc_seq_tb.sv \
		build/seq/snogmc_seq.v $(HD_VERILOG)/primitives.v $(HD_VERILOG)/sky130_fd_sc_hd.v
	vvp -n build/seq/tb_gate.vvp

# Unit tests of the project's own scripts, then every sign-off configuration
test: views
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

signoff: views
	signoff run $(CONFIG)

# Block and section benches at the crossings of the specification's ranges, outside CI
# Each crossing runs alone so that signoff judges every row there. The record is written
# even when a row is missed, and the target then fails.
CROSSINGS := xs_cold_low xs_hot_high xf_hot_lowv xf_cold_high xf_hot_high
CROSSING_BENCHES := ota bias wake cmfb ac hd3 noise system range
CROSSING_CONFIG := crossings/snogmc_crossings.toml

crossings: views
	rm -rf build/crossings
	mkdir -p build/crossings
	date -u +%Y-%m-%d > build/crossings/date
	status=0; \
	for corner in $(CROSSINGS); do \
		echo "crossings: $$corner"; \
		signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $$corner -j 3 \
			--out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 || status=1; \
		cat build/crossings/$$corner.log; \
	done; \
	$(PYTHON) scripts/crossings_table.py build/crossings --config $(CROSSING_CONFIG) \
		--corners $(CROSSINGS) --benches $(CROSSING_BENCHES) -o doc/crossings.md || exit 1; \
	exit $$status

clean:
	rm -rf build spec
