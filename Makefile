# ----------------------------------------------------------------------------
# Makefile      orrery-slice build, views and checks
# ----------------------------------------------------------------------------

CELLS    := st_c2_1 st_ac2_1 st_tap_1 st_fill_1 st_sstfb_1 st_gasp_1
LOGIC    := st_c2_1 st_ac2_1
KIT      ?= ihp-sg13g2
TCLSH    ?= tclsh
SIGNOFF  ?= signoff
STA      ?= sta
OPENROAD ?= openroad
PYTHON_EXE ?= python3

export KIT
SHELL := /bin/bash

# ----------------------------------------------------------------------------
# Kit and cells
# ----------------------------------------------------------------------------

ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
  ifneq ($(KIT),ihp-sg13g2)
    $(error make: kit '$(KIT)' is not supported; the library is drawn for ihp-sg13g2 only)
  endif
  ifeq ($(strip $(PDK_ROOT)),)
    $(error make: PDK_ROOT is not set; it must name the folder that holds $(KIT))
  endif
  ifeq ($(wildcard $(PDK_ROOT)/$(KIT)),)
    $(error make: PDK_ROOT ($(PDK_ROOT)) does not hold $(KIT))
  endif
endif

# a target of a cell outside CELLS stops here instead of looking for its sources
known = $(if $(filter $(1),$(CELLS)),,$(error make: cell '$(1)' is unknown; the cells are $(CELLS)))

# the pin check sits in tech/ but draws nothing, so it rebuilds no layout
LIBRARY := $(filter-out tech/pincheck.tcl,$(wildcard tech/*.tcl)) $(wildcard magic/*.tcl)
CHAR    := $(wildcard char/*.tcl)

SCHEMATICS := $(CELLS:%=build/schematic/%.spice)
LAYOUTS    := $(CELLS:%=build/gds/%.gds)
LEFS       := $(CELLS:%=build/lef/%.lef)
EXTRACTED  := $(LOGIC:%=build/extracted/%.spice)
LIBS       := build/lib/st_tt_1p20V_25C.lib build/lib/st_ss_1p08V_125C.lib
VERILOG    := build/verilog/st_cells.v

KIT_CELLS  := $(PDK_ROOT)/$(KIT)/libs.ref/sg13g2_stdcell
KIT_MAP    := $(PDK_ROOT)/$(KIT)/libs.tech/klayout/tech/sg13g2.map
FIFO       := build/block/fifo_bd
ROUTED     := $(FIFO)/routed.odb $(FIFO)/routed.def $(FIFO)/routed.v $(FIFO)/routed.sdf $(FIFO)/drc.rpt

.PHONY: all views check test rebuild pincheck block routecheck gatelevel signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: $(SCHEMATICS) $(LAYOUTS) $(LIBS) $(VERILOG)

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

build/schematic/%.spice: $$(call known,$$*) cells/$$*/$$*.spice cells/$$*/sizes.tcl tech/schematic.tcl tech/sizes.tcl
	$(TCLSH) tech/schematic.tcl $< cells/$*/sizes.tcl $@

# Magic writes GDS, .mag and LEF together; the LEF and .mag follow the GDS
build/gds/%.gds: $$(call known,$$*) cells/$$*/$$*.tcl cells/$$*/sizes.tcl $(LIBRARY)
	$(TCLSH) magic/generate.tcl $*

build/lef/%.lef build/mag/%.mag: build/gds/%.gds ;

# the netlist that characterisation and sign-off both simulate
build/extracted/%.spice: $$(call known,$$*) build/gds/%.gds build/schematic/%.spice signoff/stlib.toml
	$(SIGNOFF) extract signoff/stlib.toml $*

# one characteriser run writes every corner's library
$(LIBS) &: $(EXTRACTED) $(LOGIC:%=build/lef/%.lef) $(CHAR) signoff/stlib.limits.toml
	$(TCLSH) char/characterise.tcl $(LOGIC)

$(VERILOG): build/lib/st_tt_1p20V_25C.lib $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v) char/verilog.tcl
	ST_ROOT=$(CURDIR) ST_LIB=$< ST_CELLS="$(CELLS)" ST_OUT=$@ $(STA) -no_init -no_splash -exit char/verilog.tcl

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

$(FIFO)/fifo_bd.v: block/fifo_bd/generate.tcl
	$(TCLSH) $< $@

# the flow's own messages go to its log, and its summary lines are shown
$(ROUTED) &: $(FIFO)/fifo_bd.v block/fifo_bd/flow.tcl $(LEFS) build/lib/st_tt_1p20V_25C.lib
	ST_VERILOG=$< ST_LEFS="$(LEFS)" ST_LIBS=build/lib/st_tt_1p20V_25C.lib ST_OUT=$(FIFO) \
	$(OPENROAD) -no_init -no_splash -exit block/fifo_bd/flow.tcl > $(FIFO)/flow.log 2>&1 \
	    || { tail -n 20 $(FIFO)/flow.log; exit 1; }
	grep '^flow: ' $(FIFO)/flow.log

$(FIFO)/fifo_bd.gds: $(FIFO)/routed.def block/fifo_bd/merge.py $(LEFS) $(LAYOUTS)
	$(PYTHON_EXE) block/fifo_bd/merge.py --def $< --map $(KIT_MAP) --out $@ \
	    --lef $(KIT_CELLS)/lef/sg13g2_tech.lef --lef $(KIT_CELLS)/lef/sg13g2_stdcell.lef \
	    $(LEFS:%=--lef %) --gds $(KIT_CELLS)/gds/sg13g2_stdcell.gds $(LAYOUTS:%=--gds %)

block: $(ROUTED) $(FIFO)/fifo_bd.gds

routecheck: $(ROUTED)
	ST_ODB=$(FIFO)/routed.odb ST_DRC=$(FIFO)/drc.rpt $(OPENROAD) -no_init -no_splash -exit block/routecheck.tcl

# ----------------------------------------------------------------------------
# Committed views
# ----------------------------------------------------------------------------

views: $(LEFS) $(LIBS) $(VERILOG)
	mkdir -p lef lib verilog
	cp $(LEFS) lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test:
	$(TCLSH) tests/all.tcl

pincheck: $(LEFS)
	ST_LEFS="$(LEFS)" ST_CELLS="$(CELLS)" $(OPENROAD) -no_init -no_splash -exit tech/pincheck.tcl

# FIFO_NETLIST=build/block/fifo_bd/fifo_bd.v FIFO_SDF= tests the block
# before place and route
FIFO_NETLIST ?= build/block/fifo_bd/routed.v
FIFO_SDF     ?= build/block/fifo_bd/routed.sdf

gatelevel: $(VERILOG) $(FIFO_NETLIST) $(FIFO_SDF)
	$(TCLSH) block/fifo_bd/gatelevel.tcl -netlist $(FIFO_NETLIST) $(if $(FIFO_SDF),-sdf $(FIFO_SDF))

rebuild:
	rm -rf build/schematic build/gds build/mag build/lef build/tmp build/extracted build/char build/lib build/verilog build/block
	$(MAKE) all

# signoff prints nothing while its benches run, so say first what it judges
SIGNOFF_OUT := build/signoff.out

signoff:
	@mkdir -p build
	@echo "signoff: signoff run signoff/stlib.toml judges the cells $(CELLS)"
	@echo "signoff: drawn checks, logic, Liberty and arcs, the ring and protocol benches at tt and ss, the routed block and the planted faults"
	@echo "signoff: the benches take minutes with no output; each tool's script and log are kept in build/signoff/stlib/"
	$(SIGNOFF) run signoff/stlib.toml 2>&1 | tee $(SIGNOFF_OUT); exit $${PIPESTATUS[0]}

# each step prints its time; a failing step stops the check with its status
define timed
	@start=$$(date +%s%N); status=0; $(2) || status=$$?; \
	elapsed=$$(( ($$(date +%s%N) - start) / 100000000 )); \
	printf 'time: %-10s %d.%d s\n' '$(1)' $$(( elapsed / 10 )) $$(( elapsed % 10 )); \
	exit $$status
endef

check:
	$(call timed,tests,$(MAKE) --no-print-directory test)
	$(call timed,rebuild,$(MAKE) --no-print-directory rebuild)
	$(call timed,pincheck,$(MAKE) --no-print-directory pincheck)
	$(call timed,block,$(MAKE) --no-print-directory block)
	$(call timed,routecheck,$(MAKE) --no-print-directory routecheck)
	$(call timed,gatelevel,$(MAKE) --no-print-directory gatelevel)
	$(call timed,signoff,$(MAKE) --no-print-directory signoff)
	@grep '^SIGNOFF ' $(SIGNOFF_OUT) | tail -n 1

clean:
	rm -rf build
