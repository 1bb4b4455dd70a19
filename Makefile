# ------------------------------------------------------------------------
# Makefile   Cutlo build, benches and sign-off
# ------------------------------------------------------------------------
SHELL   := /bin/bash
CORNER  ?= tt
export PDK := ihp-sg13g2

CELLS   := $(sort $(basename $(notdir $(wildcard xschem/*.sch))))
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlist osdi test loop swap signoff clean

all: netlist osdi

# ------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------
netlist: $(CELLS:%=build/netlist/%.spice)

# xschem exits 0 on most faults, so the netlist itself is checked
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	$(XSCHEM) -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "no .subckt $* in $@"; exit 1; }

# ------------------------------------------------------------------------
# Behavioural oscillator
# ------------------------------------------------------------------------
osdi: build/osdi/cutlo_osc.osdi

build/osdi/cutlo_osc.osdi: model/cutlo_osc.va
	@mkdir -p build/osdi
	openvaf $< -o $@

clean:
	rm -rf build

# ------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------
test:
	tclsh tests/all.tcl

loop: all
	tclsh scripts/loop.tcl make $(CORNER)

swap: all
	tclsh scripts/swap.tcl

signoff: all
	signoff run signoff/cutlo.toml
