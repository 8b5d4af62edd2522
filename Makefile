# Coutrim build

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/coutrim.toml

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all deps netlists rtl modulator test check clean

all: netlists rtl

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

rtl: build/rtl/coutrim_cal_cosim.so

# Verilator model for d_cosim; ngspice's script names the library after the first .v file
build/rtl/coutrim_cal_cosim.so: rtl/coutrim_cal_cosim.v rtl/coutrim_cal.sv
	@mkdir -p build/rtl
	rm -rf build/rtl/coutrim_cal_cosim_obj_dir
	cd build/rtl && ngspice vlnggen ../../rtl/coutrim_cal_cosim.v ../../rtl/coutrim_cal.sv > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/rtl/vlnggen.log; echo "no $@"; exit 1; }

netlists: $(NETLISTS)

# xschem needs its user folder, and memory undo keeps parallel runs apart
build/xschem/%.spice: cells/%.sch | build/xschem
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

build/xschem:
	mkdir -p $@

modulator: deps all
	signoff sim $(CONFIG) modulator --corner tt

test: deps all
	$(PYTHON) -m pytest -q tests

check: deps all
	signoff run $(CONFIG)

clean:
	rm -rf build
