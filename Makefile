# Coutrim build

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/coutrim.toml

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all deps netlists rtl layout layout-png modulator test check long-record crossed psr-nodeset datasheet clean

all: netlists rtl layout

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

# Drawn cells; the GDS stays in build/
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/dac_core.gds

build/layout/dac_core.gds: layout/dac_core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/dac_core.log 2>&1 \
		|| { tail -20 build/layout/dac_core.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/dac_core.log; echo "no $@"; exit 1; }

# Picture of the drawn core for the documents; committed, made again by hand after a layout change
PYTHON_EXE ?= python3

layout-png: build/layout/dac_core.gds
	$(PYTHON_EXE) layout/plot.py $< doc/dac_core_layout.png 560 860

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
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || status=1; \
	done; exit $$status

# Starting point of the supply-rejection benches, from the tt operating point; committed, made
# again by hand after a change of the loop filter's blocks
psr-nodeset: deps all
	signoff sim $(CONFIG) psr --corner tt --samples 0 --out build/psr_nodeset
	$(PYTHON) benches/psr_nodeset.py build/psr_nodeset benches/psr_nodeset.inc

# Whole modulator over a long record at tt and slow, about two hours a corner; never part of CI
LONG_CYCLES ?= 2048
LONG_WARMUP ?= 96
LONG_TONE_BIN ?= 7
LONG_CORNERS ?= tt,slow

long-record: deps all
	signoff sim benches/long_record.toml long_record --corner $(LONG_CORNERS) -j 2 --out build/long_record \
		--at cycles=$(LONG_CYCLES) --at warmup=$(LONG_WARMUP) --at tone_bin=$(LONG_TONE_BIN)

# Each block's shortest bench once at three crossed corners of corners/crossed.toml; never part of CI
CROSSED_BENCHES ?= ota1_loop ota2_loop bias_loops startup rc_trim comparator dac_units dac_select psr psr_codes
CROSSED_CORNERS ?= ss_cold_low_rc:-20 ff_hot_low_vdd:105 ff_cold_high_rc:-20

crossed: deps all
	@mkdir -p build/crossed
	@failed=0; for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
		name=$${corner%%:*}; temp=$${corner##*:}; log=build/crossed/$$bench.$$name.log; \
		signoff sim corners/crossed.toml $$bench --corner $$name --at temp=$$temp --samples 0 -j 2 \
			--out build/crossed/sim > $$log 2>&1 || { failed=1; echo "$$bench $$name failed, see $$log"; }; \
		grep -h "^$$bench \|^row " $$log; \
	done; done; exit $$failed

# Curves of the datasheet: a model run and a supply-rejection sweep at tt; the PNGs are committed and
# made again by hand
DATASHEET := build/datasheet

datasheet: deps all
	signoff sim $(CONFIG) model --corner tt --samples 0 --out $(DATASHEET)/model
	signoff sim benches/psr_sweep.toml psr_sweep --corner tt --samples 0 --out $(DATASHEET)/psr
	$(PYTHON) doc/plots/plots.py $(DATASHEET)/model/spec/model/tt doc/plots $(DATASHEET)/psr/spec/psr_sweep/tt

clean:
	rm -rf build
