# snogmc build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HD_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CONFIG := signoff/snogmc.toml
PYTHON ?= python3

CELLS := gm gmq gmq1307 gmq541 refsplit bias wake
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SCALED := $(foreach cell,ota_q ota_q1307 ota_q541 gmq1307 gmq541,xschem/$(cell).sch xschem/$(cell).sym)
XSCHEM_SOURCES := $(sort $(wildcard xschem/*.sch xschem/*.sym) $(SCALED))

.PHONY: all views netlists seq seq-flow seq-bench layout test signoff crossings clean
.NOTPARALLEL:

# Run the section at the typical corner
all: views
	signoff sim $(CONFIG) system --corner tt

views: netlists seq layout

netlists: $(NETLISTS) build/xschem/bias_cell.spice

# Width-scaled OTA variants and their wrappers, typed out from ota.sch and gmq.sch
$(SCALED) &: scripts/scale_ota.py xschem/ota.sch xschem/ota.sym xschem/gmq.sch xschem/gmq.sym \
		xschem/bias.sch xschem/cmfb.sch
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/scale_ota.py xschem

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

seq: build/seq/snogmc_seq.spice build/seq/snogmc_seq.gds

# Sequencer through the stock OpenROAD flow, from a clean work folder
# The flow's own log goes to build/flow/flow.log, so that a bench reading this
# target's output sees only the figures.
FLOW_HOME ?= /opt/orfs/flow
SEQ_RESULTS := build/flow/results/sky130hd/snogmc_seq/base
SEQ_FLOW_SOURCES := rtl/snogmc_seq.sv flow/config.mk flow/constraint.sdc flow/padding.tcl \
	flow/post_cts.tcl

$(SEQ_RESULTS)/6_final.odb: $(SEQ_FLOW_SOURCES)
	rm -rf build/flow
	mkdir -p build/flow
	@echo "seq: OpenROAD flow, log in build/flow/flow.log"
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(CURDIR)/build/flow finish > build/flow/flow.log 2>&1 \
		|| { tail -40 build/flow/flow.log; exit 1; }
	test -s $@

# Routed gate netlist, as SPICE over the kit cells and as Verilog
build/seq/snogmc_seq.spice build/seq/snogmc_seq.v &: $(SEQ_RESULTS)/6_final.odb flow/netlist.tcl
	mkdir -p build/seq
	SEQ_RESULTS=$(SEQ_RESULTS) SEQ_SPICE=build/seq/snogmc_seq.spice SEQ_VERILOG=build/seq/snogmc_seq.v \
		openroad -no_init -threads 2 -exit flow/netlist.tcl > build/seq/netlist.log 2>&1 \
		|| { cat build/seq/netlist.log; exit 1; }
	grep '^netlist:' build/seq/netlist.log

# Routed layout with the section's supply labels and its pins on drawn metal
build/seq/snogmc_seq.gds: $(SEQ_RESULTS)/6_final.odb flow/supply_labels.py
	mkdir -p build/seq
	klayout -b -r flow/supply_labels.py -rd source=$(SEQ_RESULTS)/6_final.gds -rd target=$@

# Violations and slack of the routed sequencer
seq-flow: $(SEQ_RESULTS)/6_final.odb
	$(PYTHON) flow/seq_flow.py

# Drawn leaves, each written from a clean folder of its own so that no old cell is loaded
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter $(CELLS:%=layout/%.tcl),$(wildcard layout/*.tcl)))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl $(wildcard layout/*.tcl)
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/$*.tcl
	mv build/layout/$*/$*.gds $@
	test -s $@

# Sequencer testbench on the RTL and on the gate netlist
# The RTL instantiates the kit's clock gate, so both runs read the cell models.
# The RTL run takes the models at zero delay.
HD_MODELS := $(HD_VERILOG)/primitives.v $(HD_VERILOG)/sky130_fd_sc_hd.v

seq-bench: build/seq/snogmc_seq.v
	@echo "seq-bench: RTL"
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o build/seq/tb_rtl.vvp tb/snogmc_seq_tb.sv \
		rtl/snogmc_seq.sv $(HD_MODELS)
	vvp -n build/seq/tb_rtl.vvp
	@echo "seq-bench: gate netlist"
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/seq/tb_gate.vvp tb/snogmc_seq_tb.sv \
		build/seq/snogmc_seq.v $(HD_MODELS)
	vvp -n build/seq/tb_gate.vvp

# Unit tests of the project's own scripts, then every sign-off configuration
test: views
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest scipy
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

signoff: views
	signoff run $(CONFIG)

# Block and section benches at the crossings of the specification's ranges, outside CI
# Each crossing runs alone so that signoff judges every row there. The record is written
# even when a row is missed, and the target then fails. The slow crossings are corners of
# the sign-off run itself.
CROSSINGS := xf_hot_lowv xf_cold_high xf_hot_high
CROSSING_BENCHES := ota bias wake cmfb cmpsr ac hd3 noise system range range_b2b wakeup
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

# Saturation margins of the signal path at every corner and crossing, outside CI
# The record is written even when a device is in triode, and the target then fails.
OPMARGIN_CORNERS := tt ss_cold ff_hot xs_cold_low xs_hot_high xf_hot_lowv xf_cold_high xf_hot_high

.PHONY: opmargin-record
opmargin-record: netlists
	rm -rf build/records/opmargin
	mkdir -p build/records/opmargin
	date -u +%Y-%m-%d > build/records/opmargin/date
	status=0; \
	for corner in $(OPMARGIN_CORNERS); do \
		echo "opmargin-record: $$corner"; \
		signoff sim $(CROSSING_CONFIG) opmargin --corner $$corner --schematic \
			--out build/records/opmargin/$$corner > build/records/opmargin/$$corner.log 2>&1 || status=1; \
		head -1 build/records/opmargin/$$corner.log; \
	done; \
	$(PYTHON) scripts/opmargin_table.py build/records/opmargin --config $(CROSSING_CONFIG) \
		--corners $(OPMARGIN_CORNERS) -o doc/opmargin.md || status=1; \
	exit $$status

# Common-mode loops at the supply and temperature crossings, outside CI
# The base corners run with supply and temperature swept, the fast crossings as they
# are. The record is written even when a loop misses, and the target then fails.
CMFB_SWEEP := tt,ss_cold,ff_hot --at vdd=1.62,1.98 --at temp=-40,85
CMFB_FAST := xf_hot_lowv,xf_cold_high,xf_hot_high
CMFB4_BENCHES := cmfb_a1 cmfb_b1 cmfb_a2 cmfb_b2
CMFB_RUNS := $(foreach part,sweep fast,cmfb=build/records/cmfb/$(part) \
	$(foreach bench,$(CMFB4_BENCHES),$(bench)=build/records/cmfb4/$(part)))

.PHONY: cmfb-record
cmfb-record: netlists layout
	rm -rf build/records/cmfb build/records/cmfb4 build/records/cmfb.date
	mkdir -p build/records
	date -u +%Y-%m-%d > build/records/cmfb.date
	status=0; \
	for part in sweep fast; do \
		if [ $$part = sweep ]; then corners="$(CMFB_SWEEP)"; else corners="$(CMFB_FAST)"; fi; \
		echo "cmfb-record: $$corners"; \
		signoff sim $(CROSSING_CONFIG) cmfb --corner $$corners -j 8 \
			--out build/records/cmfb/$$part > build/records/cmfb.log 2>&1 || status=1; \
		grep '^row ' build/records/cmfb.log; \
		signoff sim $(MODEL4_CONFIG) $(CMFB4_BENCHES) --corner $$corners -j 8 \
			--out build/records/cmfb4/$$part > build/records/cmfb4.log 2>&1 || status=1; \
		grep '^row ' build/records/cmfb4.log; \
	done; \
	$(PYTHON) scripts/cmfb_record.py --config $(MODEL4_CONFIG) --section $(CROSSING_CONFIG) \
		--cascade $(MODEL4_CONFIG) --date build/records/cmfb.date -o doc/cmfb_record.md \
		--runs $(CMFB_RUNS) || status=1; \
	exit $$status

# Model bench at every corner and crossing, outside CI
# The record is written even when a corner fails, and the target then fails.
MODEL_CORNERS := tt,ss_cold,ff_hot,xs_cold_low,xs_hot_high,xf_hot_lowv,xf_cold_high,xf_hot_high
MODEL_CONFIG := crossings/snogmc_crossings.toml
MODEL4_CONFIG := crossings/snogmc4_crossings.toml

.PHONY: model-records
model-records: netlists layout
	rm -rf build/records/model build/records/model.log build/records/model.date \
		build/records/model4 build/records/model4.log
	mkdir -p build/records
	date -u +%Y-%m-%d > build/records/model.date
	status=0; \
	signoff sim $(MODEL_CONFIG) model --corner $(MODEL_CORNERS) -j 2 --out build/records/model \
		> build/records/model.log 2>&1 || status=1; \
	cat build/records/model.log; \
	$(PYTHON) scripts/model_record.py build/records/model --config $(MODEL_CONFIG) \
		--corners $(MODEL_CORNERS) --date build/records/model.date -o doc/channel_attenuation.md || status=1; \
	signoff sim $(MODEL4_CONFIG) model --corner $(MODEL_CORNERS) -j 2 --out build/records/model4 \
		> build/records/model4.log 2>&1 || status=1; \
	cat build/records/model4.log; \
	$(PYTHON) scripts/model_record.py build/records/model4 --config $(MODEL4_CONFIG) --product snogmc4 \
		--corners $(MODEL_CORNERS) --date build/records/model.date \
		-o doc/channel_attenuation_snogmc4.md || status=1; \
	exit $$status

# Datasheet tables and curves from the last sign-off runs and records
DATASHEET_RUNS ?= build/signoff/gm build/signoff/gmq build/signoff/bias build/signoff/wake \
	build/crossings/xf_hot_lowv build/crossings/xf_cold_high \
	build/crossings/xf_hot_high build/records/model

DATASHEET_CORNERS ?= tt ss_cold ff_hot xs_cold_low xs_hot_high xf_hot_lowv xf_cold_high xf_hot_high
PLOT_LABEL ?= $(RUN_LABEL)

.PHONY: datasheet
datasheet:
	@test -n "$(RUN_LABEL)" || { echo "datasheet: name the runs, as in make datasheet RUN_LABEL='...'"; exit 1; }
	$(PYTHON) scripts/datasheet.py build/signoff/snogmc --more $(DATASHEET_RUNS) \
		--configs signoff/snogmc.toml signoff/gm.toml signoff/gmq.toml signoff/bias.toml \
		signoff/wake.toml --corners $(DATASHEET_CORNERS) --label "$(RUN_LABEL)"
	$(PYTHON) scripts/plot_datasheet.py build/signoff/snogmc/spec --out doc --run "$(PLOT_LABEL)"
	for cell in $(LAYOUTS:build/layout/%.gds=%); do $(PYTHON) scripts/plot_layout.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

clean:
	rm -rf build spec

# Burst record of power-down, wake-up and range cycling, outside CI
# The sequencer RTL gives the times, and the system and range benches at each corner give
# the settling. The record is written even when a cycle misses, and the target then fails.
BURST_SEED := 1
BURST_CYCLES := 1200
BURST_CORNERS := tt ss_cold ff_hot xs_cold_low xs_hot_high

.PHONY: burst-record

burst-record:
	rm -rf build/records/burst_* build/records/date
	mkdir -p build/records
	date -u +%Y-%m-%d > build/records/date
	$(PYTHON) scripts/burst_record.py stimulus --seed $(BURST_SEED) --cycles $(BURST_CYCLES) \
		-o build/records/burst_stimulus.txt
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o build/records/burst_tb.vvp \
		tb/snogmc_seq_burst_tb.sv rtl/snogmc_seq.sv $(HD_MODELS)
	vvp -n build/records/burst_tb.vvp +stimulus=build/records/burst_stimulus.txt \
		+log=build/records/burst_log.txt
	status=0; \
	for corner in $(BURST_CORNERS); do \
		echo "burst-record: $$corner"; \
		signoff sim $(CONFIG) system range range_b2b --corner $$corner -j 3 \
			--out build/records/burst_$$corner > build/records/burst_$$corner.log 2>&1 || status=1; \
		grep '^row ' build/records/burst_$$corner.log; \
	done; \
	$(PYTHON) scripts/burst_record.py record --log build/records/burst_log.txt --runs build/records \
		--corners $(BURST_CORNERS) --seed $(BURST_SEED) --date "$$(cat build/records/date)" \
		-o doc/burst_record.md --csv doc/burst_record.csv || status=1; \
	exit $$status
