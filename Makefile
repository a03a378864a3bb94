PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/sinvio.toml
DRAWN_CONFIGS := signoff/sinvio_core.toml signoff/sinvio_varactor.toml signoff/sinvio_tail.toml
CORNER ?= tt

LEAVES := $(basename $(notdir $(wildcard blocks/*.sch)))
NETLISTS := $(LEAVES:%=build/blocks/%.spice)
CTRL := build/rtl/sinvio_ctrl.spice
CTRL_LOGIC := build/rtl/sinvio_ctrl.vvp
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
GDS := $(DRAWN:%=build/gds/%.gds)

.PHONY: all build netlists rtl layouts top test pytest signoff sim crossings ctrl coils clean

all: top

build: netlists rtl layouts

# NETLISTS
netlists: $(NETLISTS)

build/blocks/%.spice: blocks/%.sch | build/blocks
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/blocks -N $*.spice $<
	test -s $@

build/blocks:
	mkdir -p $@

# LAYOUTS
# each script runs in its own folder and writes CELL.gds there
layouts: $(GDS)

build/gds/%.gds: layout/%.tcl | build/gds
	rm -rf build/magic/$* && mkdir -p build/magic/$*
	cd build/magic/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../$< </dev/null >magic.log 2>&1
	test -s build/magic/$*/$*.gds
	cp build/magic/$*/$*.gds $@

build/gds:
	mkdir -p $@

# CONTROL LOGIC
rtl: $(CTRL) $(CTRL_LOGIC)

$(CTRL): rtl/sinvio_ctrl.sv flow/synth_ctrl.sh flow/netlist_spice.py
	flow/synth_ctrl.sh

# the same gate netlist on the kit's functional models, for d_cosim in the top bench
$(CTRL_LOGIC): $(CTRL) rtl/sinvio_ctrl_cosim.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s sinvio_ctrl_cosim -o $@ \
	  $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v build/rtl/sinvio_ctrl.v \
	  rtl/sinvio_ctrl_cosim.sv

# WHOLE CIRCUIT AT TYPICAL
top: build
	signoff sim $(CONFIG) top --corner tt

# ONE BENCH AT ONE CORNER
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# CHECKS
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn blocks' configurations run beside the main one, three runs at a time each (the varactor's
# tune bench at three corners is the longest), and every failure fails the target once all have run.
signoff: build
	status=0; \
	for config in $(DRAWN_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  (signoff run -j 3 $$config > build/$$name.log 2>&1; echo $$? > build/$$name.rc) & \
	done; \
	signoff run -j 6 $(CONFIG) || status=1; \
	wait; \
	for config in $(DRAWN_CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/$$name.log; \
	  [ "$$(cat build/$$name.rc)" = 0 ] || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build

# CROSSINGS
# Each block's shortest bench, run once outside CI at every crossing corner with the sampled rows
# left out. The table for doc/crossings.md is written to build/signoff/crossings.md.
# The tune bench also runs at TUNE_CROSSINGS, the remaining supply and temperature crossings.
CROSSINGS ?= ss_cold_high,ff_hot_low,ss_cold_passives_low,ff_hot_passives_high,tt_cold_high
TUNE_CROSSINGS ?= tt_cold_low,tt_hot_low,tt_hot_high,ss_hot_low,ss_hot_high,ff_cold_low,ff_cold_high
CROSSING_BENCHES ?= rneg tune pdown ready divider ctrl
CROSSING_JOBS ?= 4
CROSSING_OUT ?= build/signoff/crossings
crossings: build
	status=0; for bench in $(CROSSING_BENCHES); do \
	  corners=$(CROSSINGS); [ $$bench != tune ] || corners=$(CROSSINGS),$(TUNE_CROSSINGS); \
	  signoff sim -j $(CROSSING_JOBS) flow/crossings.toml $$bench --corner $$corners --samples 0 \
	    --out $(CROSSING_OUT)_$$bench || status=1; \
	done; \
	$(PYTHON) flow/crossings_table.py $(CROSSING_BENCHES:%=$(CROSSING_OUT)_%) >$(CROSSING_OUT).md || status=1; \
	cat $(CROSSING_OUT).md; exit $$status

# CONTROL LOGIC AT TRANSISTOR LEVEL
# the kit-cell netlist's sequencing at the three signed-off corners, as CI runs it
ctrl: build
	signoff sim -j $(CROSSING_JOBS) $(CONFIG) ctrl --out build/signoff/ctrl

# COIL CAPACITANCE
# Each end of Lb, then of Le, gets one capacitance to ground, swept at each corner. Run outside CI,
# it prints the largest value that every tune and rneg row holds with and writes build/coils.md.
COIL_JOBS ?= 4
coils: build
	$(PYTHON) flow/coil_sweep.py --jobs $(COIL_JOBS)
