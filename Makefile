# embleed build and checks
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := lna mixer replica regulator comparator
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlist check-env

all: netlist rtl

check-env:
	@test -n "$(PDK_ROOT)" -a -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "error: PDK_ROOT does not hold ihp-sg13g2"; exit 1; }
	@for tool in xschem ngspice iverilog vvp signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH"; exit 1; }; done

netlist: check-env $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym | check-env
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "error: xschem wrote no subcircuit $* (see build/xschem/$*.log)"; exit 1; }

# gm fT / ID sweep: three corners at 27 C, then the plot and the trim-span table
GMFT_CORNERS := tt ss ff
.PHONY: gmft
gmft: doc/img/gmft.png

build/gmft/%.done: bench/gmft.sp | check-env
	@mkdir -p build/gmft
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/gmft/.spiceinit
	printf '* gmft at %s\n.lib cornerMOSlv.lib mos_%s\n.temp 27\n.control\nset gmft_out = %s\n.endc\n.include %s\n.end\n' \
	  $* $* $(CURDIR)/build/gmft/$* $(CURDIR)/bench/gmft.sp > build/gmft/$*.sp
	cd build/gmft && PDK=ihp-sg13g2 ngspice -b $*.sp > $*.log 2>&1
	@! grep -qiE '^error|no such' build/gmft/$*.log || { echo "error: gmft sweep at $* failed (build/gmft/$*.log)"; exit 1; }
	touch $@

doc/img/gmft.png: $(GMFT_CORNERS:%=build/gmft/%.done) bench/gmft_plot.py
	python3 bench/gmft_plot.py build/gmft $@ | tee build/gmft/table.md

# trim logic for ngspice's d_cosim
RTL := rtl/trim_sar.sv
.PHONY: rtl
rtl: build/rtl/trim_sar_cosim.vvp

build/rtl/trim_sar_cosim.vvp: $(RTL) bench/trim_sar_cosim.sv | check-env
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^
