RTL_SOURCES := rtl/sorva_trim.sv rtl/sorva_trim_cosim.sv
CONFIG := signoff/sorva.toml
LAYOUT_CONFIG := signoff/sorva_bgr.toml
STARTUP_CONFIG := signoff/sorva_startup.toml
COMP_CONFIG := signoff/sorva_comp.toml
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all rtl layout gds trim test unit signoff sizing sizing_check ladder core pd_cycling budget untrimmed leakage plots crossings flow clean

all: layout trim

rtl: build/rtl/sorva_trim.vvp

build/rtl/sorva_trim.vvp: $(RTL_SOURCES)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s sorva_trim_cosim -o $@ $(RTL_SOURCES)

# drawn leaf cells; the kit's pcells need klayout itself, not the python module, and each run a temp
# folder of its own, because the pcell library writes and removes fixed file names there
KLAYOUT := TMPDIR=$$(mktemp -d) KLAYOUT_PATH=$(KLAYOUT_PATH) klayout
layout: gds build/extracted/sorva_bgr_simulated.spice build/extracted/sorva_startup_simulated.spice

gds: build/gds/sorva_bgr.gds build/gds/sorva_startup.gds build/gds/sorva_comp.gds

build/gds/sorva_bgr.gds: layout/sorva_bgr.py layout/netlist.py netlist/sorva_bgr.spice netlist/sorva_core.spice \
		netlist/sorva_amp.spice netlist/sorva_ladder.spice
	$(KLAYOUT) -zz -r layout/sorva_bgr.py

# the extraction that the benches simulate, with the npn13G2 self-heating off as in the schematic
build/extracted/sorva_bgr_simulated.spice: build/gds/sorva_bgr.gds netlist/sorva_bgr.spice netlist/sorva_core.spice \
		netlist/sorva_amp.spice netlist/sorva_ladder.spice layout/extracted.py
	signoff extract $(LAYOUT_CONFIG) sorva_bgr -D extracted=
	python3 layout/extracted.py build/extracted/sorva_bgr.spice $@

build/gds/sorva_startup.gds: layout/sorva_startup.py layout/netlist.py netlist/sorva_startup.spice
	$(KLAYOUT) -zz -r layout/sorva_startup.py

build/extracted/sorva_startup_simulated.spice: build/gds/sorva_startup.gds netlist/sorva_startup.spice layout/extracted.py
	signoff extract $(STARTUP_CONFIG) sorva_startup -D extracted=
	python3 layout/extracted.py build/extracted/sorva_startup.spice $@

build/gds/sorva_comp.gds: layout/sorva_comp.py layout/netlist.py netlist/sorva_comp.spice
	$(KLAYOUT) -zz -r layout/sorva_comp.py

# main job: one production trim at the typical corner
trim: rtl layout
	signoff sim $(CONFIG) trim --corner tt --samples 0

test: unit sizing_check signoff

unit: rtl
	python3 -m pytest -q tests

signoff: rtl layout
	signoff run $(CONFIG)
	signoff run $(LAYOUT_CONFIG)
	signoff run $(STARTUP_CONFIG)
	signoff run $(COMP_CONFIG)

# the whole sizing flow from a clean folder, failing where its drawn amplifier and mirror differ from the netlists
sizing_check:
	rm -rf build/sizing_check
	python3 -m sizing --build build/sizing_check --result build/sizing_check/result.json
	python3 -m sizing.netlists build/sizing_check/result.json

# generators of committed files
sizing:
	rm -rf build/sizing
	python3 -m sizing

ladder:
	python3 netlist/sorva_ladder.py

core:
	python3 netlist/sorva_core.py

pd_cycling:
	python3 benches/pd_cycling.py

# untrimmed VREF sigma term by term, from one-point sensitivities at the typical corner
budget:
	python3 doc/budget.py

# untrimmed VREF over 120 mismatch samples of the extracted core, and the trim reach at every corner
untrimmed: rtl layout
	python3 doc/untrimmed.py

leakage:
	python3 rtl/leakage.py

clean:
	rm -rf build

# datasheet plots from plain-corner runs of the schematic
plots: rtl layout
	python3 doc/plots.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r doc/layout_picture.py

# each block's shortest bench at the crossings of the corners, outside CI
crossings: rtl
	python3 doc/crossings.py

# stock OpenROAD flow on the trim logic, outside signoff
flow:
	python3 flow/run.py build/flow
