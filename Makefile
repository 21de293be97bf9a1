# hopcoil build

ifndef PDK_ROOT
$(error PDK_ROOT is not set; point it at the folder that holds sky130A)
endif
PDK ?= sky130A
export PDK_ROOT PDK

FREQ ?= 2.4e9
INDUCTANCE ?= 7e-9
MAX_SIDE ?= 250

# Build the FSM's model here; a test may build its own copy
COSIM_DIR ?= build/cosim
COSIM_SOURCE ?= rtl/band_select.v

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
BLOCKS := pair tail varactor bank fixcap clamp bias buffer
# SIZES and GDS_DIR let a test draw a block from its own size file into its own folder
SIZES ?= build/sizes.tcl
GDS_DIR ?= build/gds
BLOCK_GDS := $(foreach block,$(BLOCKS),$(GDS_DIR)/hopcoil_vco_$(block).gds)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PACKAGE := $(wildcard hopcoil/*.tcl)

all: build/sizes.tcl build/spice/hopcoil_spiral.spice build/spice/hopcoil_vco.spice build/gds/hopcoil_spiral.gds \
	$(GDS_DIR)/hopcoil_vco.gds $(COSIM_DIR)/band_select.so

# Remove a target whose recipe failed, so that no broken file is taken as good
.DELETE_ON_ERROR:

# Size spiral, then tank, so that a failed tank leaves no size file
build/sizes.tcl: $(PACKAGE) bin/hopcoil signoff/hopcoil.limits.toml signoff/hopcoil.toml
	bin/hopcoil spiral -freq $(FREQ) -inductance $(INDUCTANCE) -max-side $(MAX_SIDE) -out $@.part
	bin/hopcoil tank -sizes $@.part
	mv $@.part $@

# Netlist spiral with its sizes
# xschem writes no netlist when ~/.xschem is missing, so it gets a HOME of its own under build/.
# Undo stays in memory to let parallel xschem runs share that HOME.
build/spice/hopcoil_spiral.spice: design/hopcoil_spiral.sch design/hopcoil_spiral.sym build/sizes.tcl
	mkdir -p build/spice build/xschem/.xschem
	HOME=$(CURDIR)/build/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; source build/sizes.tcl' \
	  -o build/spice --netlist_filename hopcoil_spiral.spice $<
	@if grep -q '=?' $@; then echo "$@: a size is missing from build/sizes.tcl"; rm $@; exit 1; fi

# Netlist VCO with its sizes
# SIZES, VCO_SCHEMATIC and VCO_NETLIST let a test netlist its own size file or schematic into its own folder.
# Point XSCHEM_USER_LIBRARY_PATH at design/, because xschem looks for the spiral's symbol only in the current folder and the kit's paths.
# Read the size file strictly first, because xschem ignores a Tcl error in it and netlists with the sizes set before the error.
VCO_SCHEMATIC ?= design/hopcoil_vco.sch
VCO_NETLIST ?= build/spice/hopcoil_vco.spice
$(VCO_NETLIST): $(VCO_SCHEMATIC) design/hopcoil_vco.sym design/hopcoil_spiral.sch design/hopcoil_spiral.sym $(SIZES)
	mkdir -p $(dir $@) build/xschem/.xschem
	rm -f $@
	@printf 'lappend auto_path {%s}\npackage require hopcoil\nif {[catch {hopcoil::sizes::read {%s}} message]} {puts stderr $$message; exit 1}\n' \
	  $(CURDIR) $(SIZES) | tclsh /dev/stdin
	HOME=$(CURDIR)/build/xschem XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/design xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; source $(SIZES)' \
	  -o $(dir $@) --netlist_filename $(notdir $@) $<
	@if ! test -s $@; then echo "$@: xschem wrote no netlist"; exit 1; fi
	@if grep -q '=?' $@; then echo "$@: a size is missing from $(SIZES)"; grep '=?' $@ | head -n 4; rm $@; exit 1; fi
	@if grep -q 'IS MISSING' $@ || ! grep -q '^\.subckt hopcoil_spiral ' $@; then \
	  echo "$@: a symbol or the hopcoil_spiral subcircuit is missing"; grep 'IS MISSING' $@; rm $@; exit 1; fi

# Draw spiral from its sizes
# Every layout is written to a temporary name and renamed only when it holds its cell.
build/gds/hopcoil_spiral.gds: layout/spiral.tcl build/sizes.tcl $(PACKAGE)
	mkdir -p build/gds
	rm -f $(@:.gds=.part.gds)
	HOPCOIL_GDS=$(@:.gds=.part.gds) $(MAGIC) layout/spiral.tcl > $(@:.gds=.magic.log) 2>&1 || (cat $(@:.gds=.magic.log); exit 1)
	tclsh layout/has_cell.tcl $(@:.gds=.part.gds) hopcoil_spiral
	mv $(@:.gds=.part.gds) $@

# Draw each block of the VCO in its own cell
$(GDS_DIR)/hopcoil_vco_%.gds: layout/%.tcl layout/lib.tcl layout/block.tcl $(SIZES) $(PACKAGE)
	mkdir -p $(GDS_DIR)
	rm -f $(@:.gds=.part.gds)
	HOPCOIL_BLOCK=$* HOPCOIL_SIZES=$(SIZES) HOPCOIL_GDS=$(@:.gds=.part.gds) $(MAGIC) layout/block.tcl > $(@:.gds=.magic.log) 2>&1 || (cat $(@:.gds=.magic.log); exit 1)
	tclsh layout/has_cell.tcl $(@:.gds=.part.gds) hopcoil_vco_$*
	mv $(@:.gds=.part.gds) $@

# Place the blocks and both spirals in the top cell
$(GDS_DIR)/hopcoil_vco.gds: layout/vco.tcl layout/lib.tcl $(BLOCK_GDS) build/gds/hopcoil_spiral.gds $(foreach block,$(BLOCKS),layout/$(block).tcl)
	rm -f $(@:.gds=.part.gds)
	HOPCOIL_SIZES=$(SIZES) HOPCOIL_GDS=$(@:.gds=.part.gds) $(MAGIC) layout/vco.tcl > $(@:.gds=.magic.log) 2>&1 || (cat $(@:.gds=.magic.log); exit 1)
	tclsh layout/has_cell.tcl $(@:.gds=.part.gds) hopcoil_vco
	mv $(@:.gds=.part.gds) $@

# Build the band-select FSM for d_cosim with Verilator through ngspice's vlnggen
# vlnggen ends without an error status when Verilator fails, so the rule checks for the library itself.
# The flags file records the parameters that the cal bench must find.
$(COSIM_DIR)/band_select.so: $(COSIM_SOURCE) rtl/band_select.tcl hopcoil/cosim.tcl bin/hopcoil
	@command -v verilator > /dev/null || { echo "$@: verilator is not on PATH, and ngspice's vlnggen needs it to build the FSM"; exit 1; }
	@command -v ngspice > /dev/null || { echo "$@: ngspice is not on PATH, and its vlnggen builds the FSM"; exit 1; }
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	bin/hopcoil cosim-flags -settings rtl/band_select.tcl > $(COSIM_DIR)/band_select.flags.part
	cd $(COSIM_DIR) && ngspice vlnggen -- $$(cat band_select.flags.part) $(abspath $(COSIM_SOURCE)) < /dev/null > vlnggen.log 2>&1
	@test -s $@ || { echo "$@: vlnggen built no library; the end of $(COSIM_DIR)/vlnggen.log:"; tail -n 20 $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/band_select.flags.part $(COSIM_DIR)/band_select.flags

test: all
	tclsh tests/all.tcl

# Run the paper's 8 nH study with both searches
build/paper.txt: $(PACKAGE) bin/hopcoil tests/cases/paper.stack tests/fixtures/paper_table1.csv tests/fixtures/paper_free_optimum.csv
	mkdir -p build
	bin/hopcoil paper > $@.part
	mv $@.part $@

paper: build/paper.txt

# Run the model, startup and tune benches once at each crossing of the corner ranges, outside CI
crossings: all
	python3 signoff/crossings.py

# Draw the picture of the top cell for the user guide
picture: $(GDS_DIR)/hopcoil_vco.gds doc/picture.py
	klayout -zz -r doc/picture.py -rd gds=$(GDS_DIR)/hopcoil_vco.gds -rd png=doc/hopcoil_vco.png

clean:
	rm -rf build

.PHONY: all test paper picture crossings clean
