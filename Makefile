# mirrortrim build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK = ihp-sg13g2
export PDK

XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAF_CELLS = mt_detector mt_amp mt_dac mt_bias mt_slicer
NETLISTS = $(LEAF_CELLS:%=build/%.spice)
VLNGGEN = $(dir $(shell which ngspice))../share/ngspice/scripts/vlnggen

.PHONY: all netlists cosim test unit rtl-test signoff signoff-crossings signoff-mirrortrim demo drift clean layout layout-png
all: netlists cosim layout

netlists: $(NETLISTS)

cosim: build/mt_cal_cosim.so

# xschem exits 1 without a netlist when HOME has no .xschem, so make it first.
build/%.spice: xschem/%.sch | build
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build $< > build/$*.xschem.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/$*.xschem.log; exit 1; }

# vlnggen names its library after the first .v file, and we have none, so it writes .so.
build/mt_cal_cosim.so: rtl/mt_cal_cosim.sv rtl/mt_cal.sv | build
	rm -rf build/cosim && mkdir -p build/cosim
	cp $^ build/cosim/
	cd build/cosim && ngspice -b $(VLNGGEN) -- --top-module mt_cal_cosim mt_cal_cosim.sv mt_cal.sv > vlnggen.log 2>&1
	@test -s build/cosim/.so || { echo "vlnggen built no library"; tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

build:
	mkdir -p build

# Drawn core
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/mt_core.gds build/mt_core_lvs.spice

# Magic stays at its prompt after a Tcl error, so the GDS is removed first and
# its absence is the failure.
build/mt_core.gds: layout/mt_core.tcl layout/draw.tcl tools/extblock.py build/mt_detector.spice build/mt_amp.spice build/mt_dac.spice
	rm -rf build/layout $@ && mkdir -p build/layout
	cd build/layout && LAYOUT_GDS=mt_core_magic.gds magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/mt_core.tcl < /dev/null > magic.log 2>&1
	@test -s build/layout/mt_core_magic.gds || { echo "magic wrote no GDS"; grep -i -B2 -A2 error build/layout/magic.log | tail -20; exit 1; }
	$(PYTHON_EXE) tools/extblock.py build/layout/mt_core_magic.gds $@

# Core schematic: the three drawn blocks and mt_core, for LVS and the schematic runs
build/mt_core_lvs.spice: spice/mt_core.spice build/mt_detector.spice build/mt_amp.spice build/mt_dac.spice
	cat build/mt_detector.spice build/mt_amp.spice build/mt_dac.spice spice/mt_core.spice > $@.tmp
	mv $@.tmp $@

layout-png: doc/mt_core.png

doc/mt_core.png: build/mt_core.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py build/mt_core.gds $@

# Checks
test: unit rtl-test signoff

unit:
	python3 -m unittest discover -s tests -t . -v

rtl-test: | build
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/mt_cal_test.vvp rtl/mt_cal.sv tests/rtl/mt_cal_test.sv
	vvp -n build/rtl/mt_cal_test.vvp | tee build/rtl/mt_cal_test.log
	grep -q '^failures = 0$$' build/rtl/mt_cal_test.log

# Only SIGNOFF PASS is signed off; SIGNOFF OPEN exits 0 with every failure on signoff/pending.
# The crossings run beside the receive chain, and each prints its report when it
# ends. signoff runs without MAKEFLAGS, because the OpenROAD flow is a make run
# of its own, and it failed when it joined the job server of this make.
SIGNOFF = env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff
# The crossings take two cores beside the receive chain's eight. With eight
# each, 16 runs shared the eight cores, each took twice its CPU time in wall
# time, and the four links at -25 dBm were stopped at their 20-minute limit.
CROSSINGS_CORES = 2

signoff: all
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run signoff/mt_core.toml
	$(MAKE) --no-print-directory --output-sync=target -j2 signoff-crossings signoff-mirrortrim

signoff-mirrortrim:
	$(SIGNOFF) run signoff/mirrortrim.toml

signoff-crossings:
	$(SIGNOFF) run -j $(CROSSINGS_CORES) signoff/crossings.toml

# Offset drift from 0 to 85 C of each mismatch group, one kit sigma each, at mid code
drift: netlists
	python3 -m mtmeas.drift --out build/drift --jobs 3

clean:
	rm -rf build

# Model, logic flow and documentation targets
include $(wildcard mk/*.mk)
