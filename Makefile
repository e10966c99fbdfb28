# ----------------------------------------------------------------------------
# Makefile      orrery-slice build, views and checks
# ----------------------------------------------------------------------------

CELLS   := st_c2_1 st_ac2_1 st_tap_1 st_fill_1
KIT     ?= ihp-sg13g2
TCLSH   ?= tclsh
SIGNOFF ?= signoff

export KIT
SHELL := /bin/bash

LIBRARY := $(wildcard tech/*.tcl) $(wildcard magic/*.tcl)

SCHEMATICS := $(CELLS:%=build/schematic/%.spice)
LAYOUTS    := $(CELLS:%=build/gds/%.gds)
LEFS       := $(CELLS:%=build/lef/%.lef)

.PHONY: all views check test rebuild pincheck signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: $(SCHEMATICS) $(LAYOUTS)

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

build/schematic/%.spice: cells/$$*/$$*.spice cells/$$*/sizes.tcl tech/schematic.tcl tech/sizes.tcl
	$(TCLSH) tech/schematic.tcl $< cells/$*/sizes.tcl $@

# Magic writes GDS, .mag and LEF together; the LEF and .mag follow the GDS
build/gds/%.gds: cells/$$*/$$*.tcl cells/$$*/sizes.tcl $(LIBRARY)
	$(TCLSH) magic/generate.tcl $*

build/lef/%.lef build/mag/%.mag: build/gds/%.gds ;

# ----------------------------------------------------------------------------
# Committed views
# ----------------------------------------------------------------------------

views: $(LEFS)
	mkdir -p lef
	cp $(LEFS) lef/

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test:
	$(TCLSH) tests/all.tcl

pincheck: $(LEFS)
	$(TCLSH) block/fifo8/pincheck.tcl $(LEFS)

rebuild:
	rm -rf build/schematic build/gds build/mag build/lef build/tmp
	$(MAKE) all

signoff:
	$(SIGNOFF) run signoff/stlib.toml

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
	$(call timed,signoff,$(MAKE) --no-print-directory signoff)

clean:
	rm -rf build
