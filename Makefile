# ------------------------------------------------------------------------
# Makefile   Cutlo build, benches and sign-off
# ------------------------------------------------------------------------
SHELL   := /bin/bash
CORNER  ?= tt
export PDK := ihp-sg13g2

CELLS   := $(sort $(basename $(notdir $(wildcard xschem/*.sch))))
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlist osdi sw cosim tail_table test logic loop model budget bringup quad corners crossings swap signoff clean

all: netlist osdi sw cosim

clean:
	rm -rf build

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
# Behavioural oscillators
# ------------------------------------------------------------------------
osdi: build/osdi/cutlo_osc.osdi build/osdi/cutlo_vco.osdi

build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	openvaf $< -o $@

# ------------------------------------------------------------------------
# Control logic
# ------------------------------------------------------------------------
# The generated table is committed, and the logic bench fails when it
# differs from spice/tail_codes.spice, so run this after changing that file
tail_table:
	tclsh scripts/tail_table.tcl

logic:
	tclsh scripts/logic.tcl

# ------------------------------------------------------------------------
# Bring-up code and its co-simulation model
# ------------------------------------------------------------------------
SW_CFLAGS    := -std=c11 -O2 -Wall -Wextra -Werror
SW_SOURCES   := sw/cutlo_drv.c sw/cutlo_bringup.c sw/cutlo_main.c
COSIM_C      := sw/cutlo_drv.c sw/cutlo_bringup.c model/cosim/cutlo_bus.c
COSIM_RTL    ?= $(wildcard rtl/*.sv)
COSIM_WORK   := build/cosim/work

# The chip build is only compiled here, as a check. gcc rejects accesses
# in the first page as null, so the check puts the block at 64 KiB.
sw: $(SW_SOURCES:sw/%.c=build/sw/chip/%.o)

build/sw/chip/%.o: sw/%.c $(wildcard sw/*.h)
	@mkdir -p build/sw/chip
	gcc $(SW_CFLAGS) -DCUTLO_BASE=0x10000u -DCUTLO_STRIDE=1u -c $< -o $@

# vlnggen links only Verilator's own objects into the shared library, so
# the library is linked again with the bring-up code, built by gcc as C.
# The build runs in its own folder and the library is renamed into place,
# so a run that has the old library loaded keeps it.
cosim: build/cosim/cutlo_cosim.so

build/cosim/cutlo_cosim.so: model/cosim/cutlo_cosim.v $(COSIM_RTL) $(COSIM_C) $(wildcard sw/*.h)
	rm -rf $(COSIM_WORK) && mkdir -p $(COSIM_WORK)/c
	for source in $(COSIM_C); do \
	    gcc $(SW_CFLAGS) -fPIC -DCUTLO_MODEL -Isw -c $$source -o $(COSIM_WORK)/c/$$(basename $$source .c).o || exit 1; \
	done
	ar rcs $(COSIM_WORK)/libcutlo_sw.a $(COSIM_WORK)/c/*.o
	cd $(COSIM_WORK) && ngspice vlnggen -- -Wno-fatal $(abspath model/cosim/cutlo_cosim.v) \
	    $(abspath $(COSIM_RTL)) $(abspath $(COSIM_WORK)/libcutlo_sw.a) >vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	cd $(COSIM_WORK) && test -f cutlo_cosim_obj_dir/Vlng__ALL.a || { cat vlnggen.log; exit 1; }
	cd $(COSIM_WORK) && g++ --shared cutlo_cosim_obj_dir/verilator_shim.o cutlo_cosim_obj_dir/verilated.o \
	    cutlo_cosim_obj_dir/verilated_threads.o cutlo_cosim_obj_dir/Vlng__ALL.a libcutlo_sw.a \
	    -pthread -o cutlo_cosim.so
	@! nm -D $(COSIM_WORK)/cutlo_cosim.so | grep -q ' U cutlo_' || { echo "unresolved bring-up symbols"; exit 1; }
	mv -f $(COSIM_WORK)/cutlo_cosim.so $@

# ------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------
test: all
	tclsh tests/all.tcl

# ------------------------------------------------------------------------
# Runs at one corner
# ------------------------------------------------------------------------
loop: all
	tclsh scripts/loop.tcl make $(CORNER)

# The model's fit at the corner, which the cold start and the budget read
MODEL_PARAMS := build/model/$(CORNER)/model_parameters.json

model: all
	tclsh scripts/loop.tcl make_model $(CORNER)

$(MODEL_PARAMS): | all
	tclsh scripts/loop.tcl make_model $(CORNER)

# BRINGUP_PARAMS and BUDGET_PARAMS may name another parameter file, such
# as the plan's nominal values in tests/cases/
BRINGUP_PARAMS ?= $(MODEL_PARAMS)
BUDGET_PARAMS  ?= $(MODEL_PARAMS)

bringup: all $(BRINGUP_PARAMS)
	tclsh model/coldstart.tcl $(BRINGUP_PARAMS) build/bringup/$(CORNER)

budget: all $(BUDGET_PARAMS)
	echo 'source scripts/corner.tcl; corner::prepare [pwd] $(CORNER) build/budget/$(CORNER)' | tclsh
	/usr/bin/python3 model/budget.py --header build/budget/$(CORNER)/header.spice \
	    --netlist build/budget/$(CORNER)/cells.spice --params $(BUDGET_PARAMS) --out build/budget/$(CORNER)
	/usr/bin/python3 model/plot_noise.py build/budget/$(CORNER)/budget.json --out build/budget/$(CORNER)/phase_noise.png

swap: all
	tclsh scripts/swap.tcl

# ------------------------------------------------------------------------
# Runs at every corner
# ------------------------------------------------------------------------
# Fixed-seed mismatch samples of the quad bench at the three corners
quad: netlist
	signoff sim signoff/cutlo.toml quad --corner tt,ss,ff -j 1 --out build/quad

# Every bench at every corner, written to doc/corners.md; BENCHES names a subset,
# JOBS runs side by side (one loop bench takes LOOP_JOBS of them, 3 unless set)
JOBS    ?= 1
corners: all
	tclsh scripts/corners.tcl -jobs $(JOBS) $(BENCHES)

# Short benches and the loop bench at the crossings of signoff/crossings.toml,
# written to doc/crossings.md; BENCHES may name benches and crossings
crossings: all
	tclsh scripts/corners.tcl -jobs $(JOBS) crossings $(BENCHES)

# ------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------
signoff: all
	signoff run signoff/cutlo.toml
	signoff run signoff/div2_cml.toml
