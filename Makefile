# mirrortrim build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK = ihp-sg13g2
export PDK

XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAF_CELLS = mt_detector mt_amp mt_dac mt_bias mt_slicer
NETLISTS = $(LEAF_CELLS:%=build/%.spice)
VLNGGEN = $(dir $(shell which ngspice))../share/ngspice/scripts/vlnggen

.PHONY: all netlists cosim test unit rtl-test signoff demo clean
all: netlists cosim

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
signoff: all
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/mirrortrim.toml

demo: all
	signoff sim signoff/mirrortrim.toml link --corner tt --out build/demo

clean:
	rm -rf build
