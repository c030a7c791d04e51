XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := dt_bias dt_frontend dt_loopfilter dt_preamp dt_latch dt_clkgen
NETLISTS := $(LEAVES:%=build/%.spice)
PYTHON ?= python3

.PHONY: all netlist rtl test clean

all: netlist rtl

netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/%.spice: xschem/%.sch | build
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $<
	@test -s $@

rtl: build/dt_ctrl

build/dt_ctrl: rtl/dt_ctrl.sv | build
	iverilog -g2012 -o $@ $<

build:
	mkdir -p build

clean:
	rm -rf build
