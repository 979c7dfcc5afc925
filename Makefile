RTL_SOURCES := rtl/sorva_trim.sv rtl/sorva_trim_cosim.sv
CONFIG := signoff/sorva.toml

.PHONY: all rtl trim test unit signoff sizing ladder core budget leakage plots crossings clean

all: trim

rtl: build/rtl/sorva_trim.vvp

build/rtl/sorva_trim.vvp: $(RTL_SOURCES)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s sorva_trim_cosim -o $@ $(RTL_SOURCES)

# main job: one production trim at the typical corner
trim: rtl
	signoff sim $(CONFIG) trim --corner tt

test: unit signoff

unit: rtl
	python3 -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

# generators of committed files
sizing:
	python3 -m sizing

ladder:
	python3 netlist/sorva_ladder.py

core:
	python3 netlist/sorva_core.py

# untrimmed VREF sigma term by term, from one-point sensitivities at the typical corner
budget:
	python3 doc/budget.py

leakage:
	python3 rtl/leakage.py

clean:
	rm -rf build

# datasheet plots from plain-corner runs of the schematic
plots: rtl
	python3 doc/plots.py

# each block's shortest bench at the crossings of the corners, outside CI
crossings: rtl
	python3 doc/crossings.py
