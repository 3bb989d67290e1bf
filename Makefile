# MELTAP build

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/$(PDK)
PYTHON_EXE ?= python3
export PDK_ROOT PDK PYTHON_EXE
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout

MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
TILE_NAMES := $(shell tclsh scripts/points.tcl tiles)
POINTS := $(shell tclsh scripts/points.tcl names)
CHECKED := $(filter resistor_pair_% tree_array_% cc_mirror_% shielded_strap_%,$(POINTS))
LIBRARY := $(wildcard lib/meltap/*.tcl)
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)
CONFIGS := tiles driver crossings
tile_of = $(firstword $(foreach tile,$(TILE_NAMES),$(if $(filter $(tile)_%,$(1)),$(tile))))

TILES := $(POINTS:%=build/gds/%.gds) $(POINTS:%=build/xschem/%.spice) $(POINTS:%=build/xschem/%.cdl)
BENCHES := build/benches/unit_hbt_dc.sp build/benches/resistor_pair_dc.sp build/benches/tree_array_dc.sp build/benches/cc_mirror_dc.sp \
	build/benches/shielded_strap_ac.sp build/benches/enable_switch_dc.sp build/benches/.spiceinit

.PHONY: all tiles sizing driver mc driver-study large-signal-study test unit-tests klayout-lvs layout-check signoff lock clean hrhc study
.SECONDARY:

all: tiles sizing driver
	@tclsh scripts/points.tcl table

tiles: $(TILES) $(BENCHES)

# Device GDS from the kit's PCells
build/devices/%.devices: $(LIBRARY) scripts/tile_devices.tcl
	@mkdir -p $(@D)
	tclsh scripts/tile_devices.tcl $(call tile_of,$*) $* $@

# The kit's PCell library writes fixed names into the temporary folder, so each run gets its own
build/devices/%.gds: build/devices/%.devices scripts/devices.py
	@mkdir -p build/devices/$*.tmp
	TMPDIR=build/devices/$*.tmp klayout -zz -rd devices=$< -rd output=$@ -r scripts/devices.py

# Tile layout in Magic
build/gds/%.gds: build/devices/%.gds $(LIBRARY) scripts/tile_layout.tcl
	@mkdir -p $(@D) build/mag
	cd build/mag && MELTAP_TILE=$(call tile_of,$*) MELTAP_POINT=$* MELTAP_DEVICES=../devices/$*.gds MELTAP_OUTPUT=../gds/$*.gds \
		magic -dnull -noconsole -rcfile $(MAGICRC) ../../scripts/tile_layout.tcl </dev/null

# Schematic netlists from xschem
build/xschem/%.spice build/xschem/%.cdl: $(SCHEMATICS) $(LIBRARY) scripts/tile_schematic.tcl
	@mkdir -p $(@D)
	tclsh scripts/tile_schematic.tcl $(call tile_of,$*) $* build/xschem/$*.spice
	tclsh scripts/tile_schematic.tcl $(call tile_of,$*) $* build/xschem/$*.cdl

# Testbenches and the kit's ngspice set-up beside them
build/benches/%_dc.sp: $(LIBRARY) scripts/tile_bench.tcl
	tclsh scripts/tile_bench.tcl $* $@

build/benches/%_ac.sp: $(LIBRARY) scripts/tile_bench.tcl
	tclsh scripts/tile_bench.tcl $* $@

build/benches/.spiceinit: $(KIT)/libs.tech/ngspice/.spiceinit
	@mkdir -p $(@D)
	cp $< $@

# Driver sizing, with its table, generated dict and match include. JOBS ngspice runs go at a time.
JOBS ?= 2
SIZING := $(addprefix lib/meltap/,sizing.tcl bias.tcl load_window.tcl match.tcl ladder.tcl load_check.tcl band_check.tcl ngspice.tcl unit_hbt.tcl guard_ring.tcl keys.tcl driver.tcl) scripts/sizing.tcl
sizing: build/sizing/driver.tcl

build/sizing/driver.tcl: $(SIZING)
	@rm -f build/sizing/driver.tcl build/sizing/match.inc
	JOBS=$(JOBS) tclsh scripts/sizing.tcl build/sizing

# Driver schematic from the generated dict, and the kit's ngspice set-up beside its benches
driver: build/xschem/driver.spice benches/.spiceinit

build/xschem/driver.spice: build/sizing/driver.tcl $(SCHEMATICS) $(LIBRARY) scripts/driver_schematic.tcl
	@mkdir -p $(@D)
	tclsh scripts/driver_schematic.tcl build/sizing/driver.tcl $@

benches/.spiceinit: $(KIT)/libs.tech/ngspice/.spiceinit
	cp $< $@

# Mismatch of the driver's schematic with RUNS samples at each of its corners, outside CI
RUNS ?= 40
mc: driver
	signoff sim signoff/driver.toml mc --schematic --samples $(RUNS)

# Small-signal study of the driver's candidates, outside CI. The pipe to tee keeps the study's
# own exit status.
driver-study: SHELL := /bin/bash
driver-study: .SHELLFLAGS := -o pipefail -c
driver-study: driver
	@mkdir -p build/study
	JOBS=$(JOBS) tclsh scripts/driver_study.tcl build/study/driver build/sizing/driver.tcl | tee build/study/driver_study.txt

# Large-signal and start-up study of the driver's candidates, outside CI
large-signal-study: SHELL := /bin/bash
large-signal-study: .SHELLFLAGS := -o pipefail -c
large-signal-study: driver
	@mkdir -p build/study
	JOBS=$(JOBS) tclsh scripts/large_signal_study.tcl build/study/large_signal build/sizing/driver.tcl | tee build/study/large_signal.txt

# Kit KLayout LVS over the swept set. The deck extracts no circuit from a strap, which is metal
# alone, so the layout check compares the straps' nets with their schematics instead.
KIT_LVS := $(filter-out shielded_strap_%,$(POINTS))
klayout-lvs: $(KIT_LVS:%=build/klayout_lvs/%.pass)

build/klayout_lvs/%.pass: build/gds/%.gds build/xschem/%.cdl scripts/klayout_lvs.tcl
	@rm -f $@
	tclsh scripts/klayout_lvs.tcl $* build/gds/$*.gds build/xschem/$*.cdl build/klayout_lvs/$*
	@touch $@

# Layout check in Magic of the pairs, arrays and mirrors (common centroid, dummies, tree balance and guard rings), and of the straps' nets
layout-check: $(CHECKED:%=build/layout_check/%.pass)

build/layout_check/%.pass: build/gds/%.gds build/xschem/%.spice scripts/layout_check.tcl $(wildcard lib/meltap/check/*.tcl)
	@rm -f $@
	@mkdir -p build/layout_check/$*
	cd build/layout_check/$* && MELTAP_LAYOUT=../../gds/$*.gds MELTAP_CELL=$* MELTAP_SCRATCH=. MELTAP_SCHEMATIC=../../xschem/$*.spice \
		magic -dnull -noconsole -rcfile $(MAGICRC) ../../../scripts/layout_check.tcl </dev/null
	@touch $@

# Tests and sign-off as CI runs them
test: tiles sizing driver
	tclsh tests/run.tcl
	$(MAKE) --no-print-directory klayout-lvs
	$(MAKE) --no-print-directory layout-check
	$(MAKE) --no-print-directory signoff

signoff: tiles driver
	@status=0; for config in $(CONFIGS); do \
		echo "make: signoff run signoff/$$config.toml"; \
		signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# The arrays' common resistance at the kit's high-resistance wiring values, outside CI
HRHC := $(filter tree_array_%,$(POINTS))
hrhc: $(HRHC:%=build/hrhc/%.figures)

build/hrhc/%.figures: build/gds/%.gds scripts/flat_layout.py scripts/hrhc_extract.tcl scripts/common_resistance.tcl lib/meltap/ngspice.tcl
	@mkdir -p build/hrhc/$*
	klayout -zz -rd source=build/gds/$*.gds -rd cell=$* -rd output=build/hrhc/$*/$*_flat.gds -r scripts/flat_layout.py
	cd build/hrhc/$* && MELTAP_POINT=$* MELTAP_LAYOUT=$*_flat.gds MELTAP_OUTPUT=$*_flat.spice \
		magic -dnull -noconsole -rcfile $(MAGICRC) ../../../scripts/hrhc_extract.tcl </dev/null > extract.log 2>&1
	sed 's/^\.subckt $*_flat /.subckt $* /' build/hrhc/$*/$*_flat.spice > build/hrhc/$*/$*.spice
	SIGNOFF_NETLIST=build/hrhc/$*/$*.spice SIGNOFF_DIR=build/hrhc/$* tclsh scripts/common_resistance.tcl $* > $@
	@cat $@

# The arrays' study on the netlists that the last signoff run of the tiles extracted, outside CI
study:
	@test -f build/signoff/tiles/netlists/tree_array_u64.spice || { echo "make study: run signoff run signoff/tiles.toml first"; exit 1; }
	@mkdir -p build/study
	tclsh scripts/array_study.tcl build/signoff/tiles/netlists build/signoff/tiles/spec/rf_u64/typical/header.spice build/study > build/study/array_study.txt
	@cat build/study/array_study.txt
