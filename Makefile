# mirrortrim build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK = ihp-sg13g2
export PDK

XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAF_CELLS = mt_detector mt_amp mt_dac mt_bias mt_slicer
NETLISTS = $(LEAF_CELLS:%=build/%.spice)

.PHONY: all netlists clean
all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, so make it first.
build/%.spice: xschem/%.sch | build
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build $< > build/$*.xschem.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/$*.xschem.log; exit 1; }

build:
	mkdir -p build

clean:
	rm -rf build
