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

# Compile the Verilog-A model here; a test may compile its own copy
VA_SOURCE ?= views/hopcoil_vco.va
VA_OSDI ?= build/veriloga/hopcoil_vco.osdi

KIT := $(PDK_ROOT)/$(PDK)
MAGICRC := $(KIT)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
BLOCKS := pair tail varactor bank fixcap clamp bias buffer
# SIZES and GDS_DIR let a test draw a block from its own size file into its own folder
SIZES ?= build/sizes.tcl
GDS_DIR ?= build/gds
BLOCK_GDS := $(foreach block,$(BLOCKS),$(GDS_DIR)/hopcoil_vco_$(block).gds)
# LEF_GDS and LEF let a test write a LEF from its own layout into its own folder
LEF_GDS ?= $(GDS_DIR)/hopcoil_vco.gds
LEF ?= build/lef/hopcoil_vco.lef
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
PACKAGE := $(wildcard hopcoil/*.tcl)

comma := ,
SIZE_RECORD := build/sizes.values

# Stop before any step when PDK names no kit under PDK_ROOT
# Magic starts without a technology when its startup file is missing, and xschem without its symbols.
ifneq ($(MAKECMDGOALS),clean)
ifeq ($(strip $(PDK)),)
$(error PDK is empty, and it must name a kit folder under PDK_ROOT ($(PDK_ROOT)))
endif
ifeq ($(realpath $(KIT)),)
$(error PDK is $(PDK), and there is no kit folder $(KIT) under PDK_ROOT)
endif
KIT_MISSING := $(filter-out $(wildcard $(MAGICRC) $(XSCHEMRC)),$(MAGICRC) $(XSCHEMRC))
ifneq ($(KIT_MISSING),)
$(error PDK is $(PDK), and the kit folder $(KIT) holds no $(subst $() ,$(comma) ,$(strip $(patsubst $(KIT)/%,%,$(KIT_MISSING)))))
endif

# Record the values that the sizing reads, so that a change of them remakes the size file
# The record is rewritten while make reads this file, and only when a value changed, so that make -q and make -n see the change.
SIZE_VALUES := $(strip FREQ=$(FREQ) INDUCTANCE=$(INDUCTANCE) MAX_SIDE=$(MAX_SIDE) PDK=$(PDK) kit=$(realpath $(KIT)))
ifneq ($(SIZE_VALUES),$(strip $(file <$(SIZE_RECORD))))
$(shell mkdir -p build)
$(file >$(SIZE_RECORD).part,$(SIZE_VALUES))
$(shell mv -f $(SIZE_RECORD).part $(SIZE_RECORD))
ifneq ($(.SHELLSTATUS),0)
$(error cannot write $(SIZE_RECORD), which records the values of the size file)
endif
endif
endif

# Read a size file strictly, because xschem ignores a Tcl error in it and netlists with the sizes set before the error
read_sizes = @printf 'lappend auto_path {%s}\npackage require hopcoil\nif {[catch {hopcoil::sizes::read {%s}} message]} {puts stderr $$message; exit 1}\n' $(CURDIR) $(1) | tclsh /dev/stdin

all: build/sizes.tcl build/spice/hopcoil_spiral.spice build/spice/hopcoil_vco.spice build/gds/hopcoil_spiral.gds \
	$(GDS_DIR)/hopcoil_vco.gds $(COSIM_DIR)/band_select.so $(VA_OSDI) $(LEF)

# Remove a target whose recipe failed, so that no broken file is taken as good
.DELETE_ON_ERROR:

# Size spiral, then tank, so that a failed tank leaves no size file
build/sizes.tcl: $(PACKAGE) bin/hopcoil signoff/hopcoil.limits.toml signoff/hopcoil.toml $(SIZE_RECORD)
	mkdir -p build
	bin/hopcoil spiral -freq $(FREQ) -inductance $(INDUCTANCE) -max-side $(MAX_SIDE) -out $@.part
	bin/hopcoil tank -sizes $@.part
	mv $@.part $@

# Write the record again when make clean removed it earlier in the same run
$(SIZE_RECORD):
	$(shell mkdir -p $(dir $@))$(file >$@,$(SIZE_VALUES))

# Netlist spiral with its sizes
# xschem writes no netlist when ~/.xschem is missing, so it gets a HOME of its own under build/.
# Undo stays in memory to let parallel xschem runs share that HOME.
# Every netlist is written to a temporary name and renamed only when it passes its checks.
build/spice/hopcoil_spiral.spice: design/hopcoil_spiral.sch design/hopcoil_spiral.sym build/sizes.tcl
	mkdir -p build/spice build/xschem/.xschem
	rm -f $(@:.spice=.part.spice)
	$(call read_sizes,build/sizes.tcl)
	HOME=$(CURDIR)/build/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; source build/sizes.tcl' \
	  -o build/spice --netlist_filename $(notdir $(@:.spice=.part.spice)) $<
	@if ! test -s $(@:.spice=.part.spice); then echo "$@: xschem wrote no netlist"; exit 1; fi
	@if grep -q '=?' $(@:.spice=.part.spice); then echo "$@: a size is missing from build/sizes.tcl"; exit 1; fi
	@if ! grep -q '^\.subckt hopcoil_spiral ' $(@:.spice=.part.spice); then \
	  echo "$@: xschem wrote no hopcoil_spiral subcircuit"; exit 1; fi
	mv $(@:.spice=.part.spice) $@

# Netlist VCO with its sizes
# SIZES, VCO_SCHEMATIC and VCO_NETLIST let a test netlist its own size file or schematic into its own folder.
# Point XSCHEM_USER_LIBRARY_PATH at design/ and views/, because xschem looks for the spiral's symbol only in the current folder and the kit's paths.
# The port order of the subcircuit is the pin order of views/hopcoil_vco.sym, which xschem finds on that path.
VCO_SCHEMATIC ?= design/hopcoil_vco.sch
VCO_NETLIST ?= build/spice/hopcoil_vco.spice
VCO_PART := $(basename $(VCO_NETLIST)).part.spice
$(VCO_NETLIST): $(VCO_SCHEMATIC) views/hopcoil_vco.sym design/hopcoil_spiral.sch design/hopcoil_spiral.sym $(SIZES)
	mkdir -p $(dir $@) build/xschem/.xschem
	rm -f $(VCO_PART)
	$(call read_sizes,$(SIZES))
	HOME=$(CURDIR)/build/xschem XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/design:$(CURDIR)/views xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; source $(SIZES)' \
	  -o $(dir $@) --netlist_filename $(notdir $(VCO_PART)) $<
	@if ! test -s $(VCO_PART); then echo "$@: xschem wrote no netlist"; exit 1; fi
	@if grep -q '=?' $(VCO_PART); then echo "$@: a size is missing from $(SIZES)"; grep '=?' $(VCO_PART) | head -n 4; exit 1; fi
	@if grep -q 'IS MISSING' $(VCO_PART) || ! grep -q '^\.subckt hopcoil_spiral ' $(VCO_PART); then \
	  echo "$@: a symbol or the hopcoil_spiral subcircuit is missing"; grep 'IS MISSING' $(VCO_PART); exit 1; fi
	mv $(VCO_PART) $@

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

# Write the LEF abstract of the VCO's top cell
LEF_PART := $(basename $(LEF)).part.lef
$(LEF): $(LEF_GDS) layout/lef.tcl layout/lib.tcl
	mkdir -p $(dir $@)
	rm -f $(LEF_PART)
	HOPCOIL_GDS=$(LEF_GDS) HOPCOIL_LEF=$(LEF_PART) $(MAGIC) layout/lef.tcl > $(basename $(LEF)).magic.log 2>&1 || (cat $(basename $(LEF)).magic.log; exit 1)
	mv $(LEF_PART) $@

# Copy the LEF just written over the committed view
lef: $(LEF)
	cp $(LEF) views/hopcoil_vco.lef

# Build the band-select FSM for d_cosim with Verilator through ngspice's vlnggen
# vlnggen ends without an error status when Verilator fails, so the rule checks for the library itself.
# The flags file records the parameters that the cal bench must find.
# The library is built in a folder beside COSIM_DIR, which takes its place only when the library is there.
COSIM_PART := $(COSIM_DIR:%/=%).part
$(COSIM_DIR)/band_select.so: $(COSIM_SOURCE) rtl/band_select.tcl hopcoil/cosim.tcl bin/hopcoil
	@command -v verilator > /dev/null || { echo "$@: verilator is not on PATH, and ngspice's vlnggen needs it to build the FSM"; exit 1; }
	@command -v ngspice > /dev/null || { echo "$@: ngspice is not on PATH, and its vlnggen builds the FSM"; exit 1; }
	rm -rf $(COSIM_PART)
	mkdir -p $(COSIM_PART)
	bin/hopcoil cosim-flags -settings rtl/band_select.tcl > $(COSIM_PART)/band_select.flags
	cd $(COSIM_PART) && ngspice vlnggen -- $$(cat band_select.flags) $(abspath $(COSIM_SOURCE)) < /dev/null > vlnggen.log 2>&1
	@test -s $(COSIM_PART)/band_select.so || { echo "$@: vlnggen built no library; the end of $(COSIM_PART)/vlnggen.log:"; \
	  tail -n 20 $(COSIM_PART)/vlnggen.log; exit 1; }
	rm -rf $(COSIM_DIR)
	mv $(COSIM_PART) $(COSIM_DIR)

# Compile the Verilog-A model for ngspice with OpenVAF
VA_PART := $(basename $(VA_OSDI)).part.osdi
$(VA_OSDI): $(VA_SOURCE) $(dir $(VA_SOURCE))hopcoil_vco_tables.vams
	@command -v openvaf > /dev/null || { echo "$@: openvaf is not on PATH, and it compiles the Verilog-A model"; exit 1; }
	mkdir -p $(dir $@)
	rm -f $(VA_PART)
	openvaf $(VA_SOURCE) -o $(VA_PART) > $(basename $(VA_OSDI)).log 2>&1 || { cat $(basename $(VA_OSDI)).log; rm -f $(VA_PART); exit 1; }
	@test -s $(VA_PART) || { echo "$@: openvaf wrote no library"; exit 1; }
	mv $(VA_PART) $@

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
# KLayout draws into build/, and the picture replaces the user guide's only when it is a PNG file.
picture: $(GDS_DIR)/hopcoil_vco.gds doc/picture.py
	mkdir -p build
	rm -f build/hopcoil_vco.part.png
	klayout -zz -r doc/picture.py -rd gds=$(GDS_DIR)/hopcoil_vco.gds -rd png=build/hopcoil_vco.part.png
	@if [ "$$(od -An -tx1 -N8 build/hopcoil_vco.part.png 2> /dev/null | tr -d ' \n')" != 89504e470d0a1a0a ]; then \
	  echo "picture: KLayout wrote no PNG file to build/hopcoil_vco.part.png"; exit 1; fi
	mv build/hopcoil_vco.part.png doc/hopcoil_vco.png

# Write the datasheet and its plots from a sign-off run
# RUN is the run's folder and RUN_NAME names it in the text and plots, from the run's date and commit when empty.
# DATASHEET_OUT lets CI write into build/ and leave the committed datasheet as it is.
RUN ?= build/signoff/hopcoil
RUN_NAME ?=
DATASHEET_OUT ?= doc
datasheet:
	tclsh doc/datasheet.tcl -run $(RUN) -sizes $(SIZES) -out $(DATASHEET_OUT) -work build/datasheet/work -label '$(RUN_NAME)'

# Run the cal bench over SAMPLES mismatch samples at tt and 2.40 GHz on the extraction, outside CI
# CAL_MC_JOBS samples run at a time, each on one core.
# signoff sim's status is left to the summary, which fails on any run that left no figures.
CAL_MC_JOBS ?= 3
CAL_MC_TARGET := 2.4
cal-mc: all
	@test -n "$(SAMPLES)" || { echo "cal-mc: give the count of samples, for example make cal-mc SAMPLES=300"; exit 1; }
	signoff sim signoff/hopcoil.toml cal --corner tt --at target_ghz=$(CAL_MC_TARGET) --samples $(SAMPLES) \
	  -j $(CAL_MC_JOBS) --out build/cal_mc || echo "cal-mc: signoff sim ended with status $$?"
	tclsh signoff/cal_mc.tcl -run build/cal_mc -samples $(SAMPLES) -target $(CAL_MC_TARGET)

# Run the tune bench at both ends and at vtune_cal at every corner on the extraction, outside CI, and write the model's tables
VA_RUNS ?= build/va_runs
va-tables: all
	signoff sim signoff/veriloga.toml tune tune_cal --samples 0 -j 3 --out $(VA_RUNS)
	tclsh views/va_tables.tcl -ends $(VA_RUNS)/spec/tune -cal $(VA_RUNS)/spec/tune_cal \
	  -runs "signoff sim signoff/veriloga.toml tune tune_cal on commit $$(git describe --always --dirty)"

clean:
	rm -rf build

.PHONY: all test paper picture crossings datasheet cal-mc va-tables lef clean
