# Window comparator channel

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := detector ladder preamp latch bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/channel.toml
CORNER ?= tt
BENCH ?= channel
RECORDS := doc/records

.PHONY: all netlist sim signoff test clean mismatch300 settle-corners thresholds-vref latch-check

all: netlist

# Netlist the leaf cells
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlist $<
	@test -s $@

# Run one bench at one corner
sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the whole sign-off
signoff: netlist
	signoff run $(CONFIG)

# Run the project's own tests
test:
	python3 -m pytest -q tests

# Record 300 mismatch samples of both thresholds at tt and slow
mismatch300: netlist
	@mkdir -p $(RECORDS)
	signoff sim $(CONFIG) thresholds --samples 300 --out build/signoff/mismatch300 \
	  | tee $(RECORDS)/mismatch300.txt

# Record detector settling at tt and fast
settle-corners: netlist
	@mkdir -p $(RECORDS)
	signoff sim $(CONFIG) settle --corner tt,fast --out build/signoff/settle-corners \
	  | tee $(RECORDS)/settle-corners.txt

# Record the thresholds at a reference of 0.8 V and 1.0 V
thresholds-vref: netlist
	@mkdir -p $(RECORDS)
	signoff sim $(CONFIG) thresholds --samples 0 --corner tt,slow --at vref_set=0.8,1.0 \
	  --out build/signoff/thresholds-vref | tee $(RECORDS)/thresholds-vref.txt

clean:
	rm -rf build
