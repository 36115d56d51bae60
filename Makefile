PDK_ROOT ?= /opt/pdk
XSCHEMRC := cells/xschemrc
CORNER ?= tt
PARAMS ?= params/sky130.tcl
CONFIG := signoff/sram.toml

CELLS := bitcell precharge sense_amp write_driver out_latch wl_decoder delay_line timing in_latch latch_enable
NETLISTS := $(CELLS:%=build/cells/%.spice)

# leaf benches run by make cells
CELL_BENCHES := cell_iread precharge sense_amp write_driver out_latch in_latch wl_decoder delay_line core
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all column-load netlists ctrl size size-fit size-check cells macro supply-split crossings setup-hold test calsweep column column-layout column-lvs column-png model datasheet logic logic-lint flow clean

all: netlists ctrl column-layout column-lvs column-load

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem; give it one of its own, so an empty HOME serves
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym)
	@mkdir -p build/cells build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells --netlist_filename $*.spice $<
	@test -s $@

# the rule, checked against the bitcell, with the drawn column's extracted wiring beside the hand terms
size: netlists build/extracted/column.spice
	tclsh scripts/size.tcl $(PARAMS) cells/bitcell.sch build/extracted/column.spice

# device constants of the rule: dc sweeps at every corner, typed into the parameter file
size-fit:
	tclsh scripts/fit.tcl $(PARAMS)

# the rule's read current and C_bit against ngspice at tt and ss_cold
size-check: netlists
	tclsh scripts/fit.tcl check $(PARAMS)

cells: netlists
	@for bench in $(CELL_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# controller for d_cosim: the stock shim shifts an int, so vector bits above 31 alias;
# build with a copy whose shifts are 64-bit, found first on ngspice's sourcepath
NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts)
CTRL_RTL := rtl/sram_ctrl.sv rtl/sram_ctrl_cosim.sv

ctrl: build/ctrl/sram_ctrl.so

build/ctrl/sram_ctrl.so: $(CTRL_RTL)
	@test -f $(NGSPICE_SCRIPTS)/vlnggen || { echo "no vlnggen in $(NGSPICE_SCRIPTS)"; exit 1; }
	rm -rf build/ctrl && mkdir -p build/ctrl/shim
	sed 's/(1 << /((uint64_t)1 << /g' $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp \
	  > build/ctrl/shim/verilator_shim.cpp
	@! grep -n '[^)]1 << ' build/ctrl/shim/verilator_shim.cpp
	cp $(NGSPICE_SCRIPTS)/src/verilator_main.cpp build/ctrl/shim/
	cp -r $(NGSPICE_SCRIPTS)/src/ngspice build/ctrl/shim/
	echo 'set sourcepath = ( $(CURDIR)/build/ctrl/shim $$sourcepath )' > build/ctrl/.spiceinit
	printf '`include "%s"\n' $(notdir $(CTRL_RTL)) > build/ctrl/sram_ctrl.v
	@# the build's own make runs without this make's flags, so its compile lines reach the log under make -s
	cd build/ctrl && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u OPT -u OPT_FAST -u OPT_SLOW -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
	  ngspice vlnggen -- --top-module sram_ctrl_cosim +incdir+$(CURDIR)/rtl -Wall -Wno-DECLFILENAME sram_ctrl.v > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@# the compiler's dependency file names the shim it compiled, whether or not make echoed the line
	@# (the compiler puts a long source path on a line of its own)
	@grep -q '^ *\(verilator_shim.o: *\)\?$(CURDIR)/build/ctrl/shim/verilator_shim.cpp' build/ctrl/sram_ctrl_obj_dir/verilator_shim.d \
	  || { cat build/ctrl/vlnggen.log; echo "patched shim not used"; exit 1; }
	@! grep -n -e '-march=native' build/ctrl/vlnggen.log
	@test -s $@ || { cat build/ctrl/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

macro: all
	signoff sim $(CONFIG) macro --corner $(CORNER)

# charge a cycle by block group, one supply each: the macro bench, then its copy on split
# supplies, on the supply current row's samples (four macro runs, outside CI); a table for
# each sample goes to build/supply_split_$(CORNER)_sample_N.md
# each block's shortest bench at the crossings of the ranges that the corners miss, and the drawn
# column with its passives the other way round; writes doc/records/crossings.md
crossings: all
	tclsh scripts/crossings.tcl -j $(JOBS) -core

supply-split: all
	@rm -f build/supply_split_$(CORNER)*.md
	signoff sim benches/supply_split.toml supply_split --corner $(CORNER) --out build/supply-split-$(CORNER)
	@cat build/supply_split_$(CORNER)*.md

# setup and hold of the input latches against CLK (setup_hold bench) at tt and ss_cold, JOBS runs
# at a time; writes doc/records/setup_hold.md
setup-hold: netlists
	tclsh scripts/setup_hold_record.tcl -j $(JOBS)

# one core-level ngspice run holds about 3 GB (kit models per device): 6 at a time fit in 24 GB
SIGNOFF_JOBS ?= 6

test: all
	tclsh tests/run.tcl
	@for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

# forced-code sweep (sweep bench, every code 0..15) at every corner and at both supply and temperature
# extremes of each process, JOBS ngspice runs at a time; SWEEP_CORNERS=tt,ss_cold limits it to some
# corners. Writes doc/records/calsweep*.csv and the shmoo doc/records/calsweep.png, drawn by
# ImageMagick (magick); the resolution bench reads its codes from calsweep_points.csv
JOBS ?= 2
SWEEP_CORNERS ?=
calsweep: all
	tclsh scripts/calsweep.tcl -j $(JOBS) $(if $(SWEEP_CORNERS),-corners $(SWEEP_CORNERS))

# critical column: Magic script into build/column, then DRC, LVS, extraction and the column bench
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
COLUMN_LEAVES := bitcell precharge write_driver sense_amp

column-layout: build/column/column.gds

build/column/column.gds: layout/column.tcl
	@mkdir -p build/column
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl < /dev/null > build/column/magic.log 2>&1 \
	  || { cat build/column/magic.log; exit 1; }
	@test -s $@ || { cat build/column/magic.log; echo "no $@"; exit 1; }
	@grep '^column:' build/column/magic.log

# the column's schematic for LVS: its own level and the leaf netlists it instantiates
column-lvs: build/column/column.spice

build/column/column.spice: spice/column.spice $(COLUMN_LEAVES:%=build/cells/%.spice)
	@mkdir -p build/column
	cat $^ > $@

# the core's columns other than the critical one: the column's level with the drawn wiring lumped
column-load: build/column/column_load.spice

build/extracted/column.spice: build/column/column.gds build/column/column.spice signoff/column.toml
	signoff extract signoff/column.toml column

build/column/column_load.spice: scripts/column_load.tcl scripts/size.tcl spice/column.spice build/extracted/column.spice
	tclsh scripts/column_load.tcl spice/column.spice build/extracted/column.spice $@

benches/column.sp: benches/column_deck.tcl
	tclsh benches/column_deck.tcl

column: column-layout column-lvs netlists benches/column.sp
	signoff run signoff/column.toml

# picture of the drawn column, turned to lie across, for doc/column.png (KLayout in batch)
PYTHON_EXE ?= python3
column-png: column-layout
	$(PYTHON_EXE) scripts/column_png.py build/column/column.gds doc/column.png

# the controller's logic bench around the read-path model and its reset test, in Icarus, into
# build/logic; the model's parameter files come from make model
logic:
	tclsh benches/logic.tcl

# the controller alone, linted with every warning and compiled in Icarus
logic-lint:
	verilator --lint-only -Wall rtl/sram_ctrl.sv rtl/sram_ctrl_cosim.sv --top-module sram_ctrl_cosim
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/sram_ctrl.vvp rtl/sram_ctrl.sv

# the read-path model bench at every point of the calsweep record, JOBS at a time (about 3 GB
# each); writes doc/records/model*.{csv,md} and the corners' parameters in tests/cases
model: all
	tclsh scripts/model_record.tcl -j $(JOBS)

# the controller through the stock OpenROAD flow at $(FLOW_HOME), read back at slow, fast and typical
flow:
	tclsh flow/flow.tcl

# doc/datasheet.md from doc/datasheet.in.md, the last signoff run of each configuration
# (build/signoff/NAME), the records in doc/records and nominal cell_snm and cell_write runs at tt;
# its plots go to doc/datasheet/
datasheet: netlists column-layout
	tclsh scripts/datasheet.tcl

clean:
	rm -rf build
