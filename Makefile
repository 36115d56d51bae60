PDK_ROOT ?= /opt/pdk
XSCHEMRC := cells/xschemrc
CORNER ?= tt
PARAMS ?= params/sky130.tcl
CONFIG := signoff/sram.toml

CELLS := bitcell precharge sense_amp write_driver out_latch wl_decoder delay_line timing in_latch
NETLISTS := $(CELLS:%=build/cells/%.spice)

# leaf benches run by make cells
CELL_BENCHES :=

.PHONY: all netlists ctrl size cells macro test calsweep column model datasheet logic flow clean

all: netlists ctrl

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem; give it one of its own, so an empty HOME serves
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym)
	@mkdir -p build/cells build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells --netlist_filename $*.spice $<
	@test -s $@

size:
	tclsh scripts/size.tcl $(PARAMS)

cells: netlists
	@for bench in $(CELL_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

macro: all
	signoff sim $(CONFIG) macro --corner $(CORNER)

calsweep column model datasheet logic flow:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
