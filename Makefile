PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/sinvio.toml
CORNER ?= tt

LEAVES := $(basename $(notdir $(wildcard blocks/*.sch)))
NETLISTS := $(LEAVES:%=build/blocks/%.spice)
CTRL := build/rtl/sinvio_ctrl.spice

.PHONY: all build netlists rtl top test pytest signoff sim crossings clean

all: top

build: netlists rtl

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

# CONTROL LOGIC
rtl: $(CTRL)

$(CTRL): rtl/sinvio_ctrl.sv flow/synth_ctrl.sh flow/netlist_spice.py
	flow/synth_ctrl.sh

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

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build

# CROSSINGS
# run once outside CI, figures recorded in doc/crossings.md
CROSSINGS := ss_cold_high,ff_hot_low,ss_cold_passives_low,ff_hot_passives_high
crossings: build
	status=0; for bench in rneg tune pdown; do \
	  signoff sim -j 4 flow/crossings.toml $$bench --corner $(CROSSINGS) \
	    --out build/signoff/crossings_$$bench || status=1; \
	done; exit $$status
