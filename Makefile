XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := dt_bias dt_frontend dt_loopfilter dt_chopper dt_preamp dt_latch dt_clkgen
NETLISTS := $(LEAVES:%=build/%.spice)
PYTHON ?= python3
JOBS ?= 4

.PHONY: all netlist rtl layout packages test signoff results loop residue constants sensor filter-start streams crossings plots clean

all: netlist rtl

netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/%.spice: xschem/%.sch | build
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $<
	@test -s $@

rtl: build/dt_logic

# the drawn core: dt_preamp, dt_latch, dt_chopper and dt_loopfilter into build/gds
layout: | build
	mkdir -p build/gds
	cd build && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../layout/core.tcl

RTL := rtl/dt_logic.sv rtl/dt_ctrl.sv rtl/dt_decim.sv

build/dt_logic: $(RTL) | build
	iverilog -g2012 -s dt_logic -o $@ $(RTL)

# python packages of the model, the measurement code, its plots and its tests
packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

test: packages all
	$(PYTHON) -m pytest -q tests

# the main job: sign-off of every configuration on every core, one after another
signoff: packages all layout
	status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config -j $$(nproc) || status=1; \
	done; exit $$status

# generated: doc/results.rst, doc/bench_figures.rst and the README's results table, from the
# run folders that the last sign-off left in build/signoff; RUN names that run
results:
	$(PYTHON) doc/results.py --run "$(RUN)"

loop:
	cd model && $(PYTHON) loop_design.py

# what the chop leaves of a comparator offset, in the model
residue:
	cd model && $(PYTHON) chop_residue.py

# generated: model/constants.json, committed with its generator
constants: build/dt_bias.spice build/dt_frontend.spice
	cd model && $(PYTHON) fit_constants.py

# generated: doc/img/*.png, committed with their generators; the result plots read the runs
# that `signoff run signoff/deltatherm.toml` left in build/signoff
plots: layout
	cd model && $(PYTHON) plots.py
	$(PYTHON) model/result_plots.py
	$(PYTHON) layout/render.py

sensor: all
	signoff sim signoff/deltatherm.toml sensor --corner tt

# the filter's capacitors started at VSS and at VDD, at tt
filter-start: all
	signoff sim signoff/deltatherm.toml sensor_start_low --corner tt
	signoff sim signoff/deltatherm.toml sensor_start_high --corner tt

# generated: tests/cases/stream_*.txt, 2048-bit conversions of the whole circuit at tt,
# committed with their generator; about 40 CPU minutes a temperature
streams: all layout
	signoff sim signoff/deltatherm.toml streams --corner tt --at temp=-40,85 -j 2
	$(PYTHON) benches/record_streams.py

# each block's shortest bench at the crossings of the supply, temperature and passive ranges
crossings: all layout
	signoff sim benches/crossings.toml clkgen preamp_noise startup comparator sensor -j $(JOBS)

build:
	mkdir -p build

clean:
	rm -rf build
