# embleed build and checks
SHELL := /bin/bash

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := lna mixer replica regulator comparator
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlist check-env

all: top

check-env:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set (the folder that holds ihp-sg13g2)"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "error: $(PDK_ROOT) does not hold ihp-sg13g2"; exit 1; }
	@for tool in xschem ngspice iverilog vvp signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH"; exit 1; }; done

netlist: check-env $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym | check-env
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "error: xschem wrote no subcircuit $* (see build/xschem/$*.log)"; exit 1; }

# rfcore's schematic for LVS: its three leaves under the hand-written level
netlist: build/xschem/rfcore.spice
build/xschem/rfcore.spice: build/xschem/lna.spice build/xschem/mixer.spice build/xschem/replica.spice spice/rfcore.spice
	cat $^ > $@

# the drawn core and its picture
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
.PHONY: layout
layout: build/layout/rfcore.gds
build/layout/rfcore.gds: layout/rfcore.py | check-env
	@command -v klayout >/dev/null || { echo "error: klayout is not on PATH"; exit 1; }
	@test -d $(KLAYOUT_TECH)/python/sg13g2_pycell_lib || { echo "error: the kit's KLayout PCells are missing under $(KLAYOUT_TECH)/python"; exit 1; }
	@mkdir -p build/layout doc/img
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -rd gds=$@ -rd png=doc/img/rfcore_layout.png -r layout/rfcore.py
	@test -s $@ || { echo "error: layout/rfcore.py wrote no $@"; exit 1; }

# wide-line space of the drawn core with shielding off, which the kit's deck leaves on
# (layout/wide_space.drc says why); the kit's values come from its own rule table
KIT_DRC_RULES := $(KLAYOUT_TECH)/tech/drc/rule_decks/sg13g2_tech_default.json
.PHONY: wide-space
wide-space: build/layout/rfcore.gds
	klayout -b -r layout/wide_space.drc -rd input=$< -rd rules=$(KIT_DRC_RULES) > build/layout/wide_space.log 2>&1; \
	  status=$$?; cat build/layout/wide_space.log; \
	  test $$status -eq 0 && grep -qx 'wide-line space: 0 markers' build/layout/wide_space.log \
	  || { echo "error: wide-line space of the drawn core failed or did not run (build/layout/wide_space.log)"; exit 1; }

# Magic's extraction of the drawn core, its fingers regrouped into the schematic's devices:
# the benches simulate this netlist, which keeps all of Magic's capacitance
.PHONY: extract
extract: build/extracted/rfcore_merged.spice
build/extracted/rfcore.spice: build/layout/rfcore.gds build/xschem/rfcore.spice signoff/rfcore.toml
	signoff extract signoff/rfcore.toml rfcore -D core_netlist=
build/extracted/rfcore_merged.spice: build/extracted/rfcore.spice build/xschem/rfcore.spice layout/merge_parallel.py
	python3 layout/merge_parallel.py build/extracted/rfcore.spice build/xschem/rfcore.spice $@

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

# the whole circuit at typical: trim_sar finds the code, then the fused code runs
.PHONY: top
top: netlist rtl layout extract
	signoff sim signoff/embleed.toml top --corner tt --out build/top_tt | tee build/top_tt.log
	@grep -q '^top tt:.*cg_db=' build/top_tt.log || { echo "error: the top bench printed no conversion gain"; exit 1; }

# the project's own tests
.PHONY: test
test: check-env
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/trim_sar_tb.vvp rtl/trim_sar.sv tests/trim_sar_tb.sv
	vvp -n build/rtl/trim_sar_tb.vvp | tee build/rtl/trim_sar_tb.log
	@grep -q ', 0 failed$$' build/rtl/trim_sar_tb.log || { echo "error: trim_sar_tb failed"; exit 1; }
	python3 -m pytest -q tests

# sign-off of every configuration, then the project's tests
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
.PHONY: check signoff
# The configurations run side by side, each into its own log, printed in turn afterwards.
signoff: netlist rtl layout extract
	@mkdir -p build/check
	@pids=""; for config in $(CONFIGS); do \
	  signoff run $$config > build/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; cat build/check/$$(basename $$config .toml).log; \
	done; \
	exit $$status

check: test wide-space signoff

# the top bench's waveforms, from the run that `make` leaves in build/top_tt
.PHONY: plots
plots: doc/img/top_waves.png
doc/img/top_waves.png: bench/top_plot.py
	@test -f build/top_tt/spec/top/tt/rf_waves.txt || { echo "error: run make first, which leaves the top bench's waveforms"; exit 1; }
	python3 bench/top_plot.py build/top_tt/spec/top/tt $@ 1.2

# Corners outside CI, on the extracted core, for the datasheet's range (doc/corners.rst).
# Every bench behind an electrical characteristic runs, but not the model bench, the flow or
# the Icarus benches. Mismatch samples are left out, since they would multiply the trim runs
# by 21 and the locked corners already carry them.
CROSSED := ff_cold,ss_hot,ff_low,ss_high,tt_res_wcs_cap_bcs,tt_res_bcs_cap_wcs
CROSSED_BENCHES := lopair servostep lostart top conv noise match loop start stab trim cmp servo
CROSSED_OUT := build/crossed/range
.PHONY: crossed
crossed: netlist rtl layout extract
	@mkdir -p $(dir $(CROSSED_OUT))
	set -o pipefail; signoff sim signoff/crossed/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) \
	  -j 3 --samples 0 --out $(CROSSED_OUT) | tee $(CROSSED_OUT).log

# The model's fitted parameters at each corner, which the logic bench reads. The files in
# model/corners are generated by this target and committed with it.
.PHONY: model-params
model-params: netlist layout extract
	set -o pipefail; signoff sim signoff/embleed.toml model --corner tt,ss_cold,ff_hot \
	  --out build/model_params | tee build/model_params.log
	@mkdir -p model/corners
	@for corner in tt ss_cold ff_hot; do \
	  source=build/model_params/spec/model/$$corner/embleed_rx_params.svh; \
	  test -s $$source || { echo "error: the model bench wrote no $$source (see build/model_params.log)"; exit 1; }; \
	  cp $$source model/corners/$$corner.svh; \
	done

# Datasheet curves, outside CI: sweeps on the extracted core, then the PNGs in doc/img.
# The rows of curves.toml place the sweeps (gain at tt, S11 and LNA current at every
# corner). The two-tone curve is the model bench's table at tt, beside the transistors' record
# from make twotone (doc/twotone.txt).
CURVE_BENCHES := curve_lolevel curve_temp curve_match curve_trim
.PHONY: curves
curves: netlist layout extract
	set -o pipefail; signoff sim signoff/curves/curves.toml $(CURVE_BENCHES) -j 3 --samples 0 \
	  --out build/curves | tee build/curves.log
	set -o pipefail; signoff sim signoff/curves/curves.toml model --corner tt \
	  --out build/curves_model | tee build/curves_model.log
	set -o pipefail; python3 bench/curves_plot.py build/curves doc/img | tee build/curves/summary.md
	python3 bench/curves_plot.py build/curves doc/img --twotone build/curves_model/spec/model/tt/twotone.txt \
	  --transistor doc/twotone.txt

# Two-tone test on the extracted core at the three corners, outside CI. doc/twotone.txt is
# generated by this target from the run and committed with it.
TWOTONE_CORNERS := tt ss_cold ff_hot
TWOTONE_RUN := signoff sim signoff/twotone/twotone.toml twotone --corner tt,ss_cold,ff_hot -j 3 --out build/twotone
.PHONY: twotone
twotone: netlist layout extract
	set -o pipefail; $(TWOTONE_RUN) | tee build/twotone.log
	commit=$$(git rev-parse --short HEAD); \
	if [ -n "$$(git status --porcelain -- . ':!doc/twotone.txt')" ]; then commit="$$commit with changes in the working tree"; fi; \
	python3 model/twotone.py $(TWOTONE_CORNERS:%=build/twotone/spec/twotone/%/twotone.txt) \
	  --write doc/twotone.txt --generator "make twotone (model/twotone.py)" --run build/twotone \
	  --command "$(TWOTONE_RUN)" --commit "$$commit"

# The model against conversion runs that its fit does not read, at 0 and 50 C with the code
# found at 27 C, at the three corners. model/check.txt is generated by this target and
# committed with it.
.PHONY: model-check
model-check: netlist layout extract
	set -o pipefail; signoff sim signoff/embleed.toml model --corner tt,ss_cold,ff_hot \
	  --at check_temp=0,50 -j 3 --out build/model_check | tee build/model_check.log
	@runs=$$(ls -d build/model_check/spec/model/*/ 2>/dev/null | wc -l); \
	  test "$$runs" -eq 6 || { echo "error: $$runs model runs in build/model_check, 6 expected"; exit 1; }
	commit=$$(git rev-parse --short HEAD); \
	if [ -n "$$(git status --porcelain -- . ':!model/check.txt' ':!doc' ':!README.md')" ]; then commit="$$commit with changes in the working tree"; fi; \
	{ echo "# Generated by make model-check at $$commit (signoff sim signoff/embleed.toml model"; \
	  echo "# --corner tt,ss_cold,ff_hot --at check_temp=0,50, runs in build/model_check). Do not edit."; \
	  echo "# corner check_temp code model_cg_db transistor_cg_db cg_error_db"; \
	  for log in build/model_check/spec/model/*/command.log; do \
	    awk -v where=$$(basename $$(dirname $$log)) '/^(check_temp|code|cg_db|cg_transistor_db|cg_error_db) = / { value[$$1] = $$3 } \
	      END { n = split("check_temp code cg_db cg_transistor_db cg_error_db", names, " "); \
	        line = where; for (i = 1; i <= n; i++) { if (!(names[i] in value)) { print "error: no " names[i] " in " FILENAME > "/dev/stderr"; exit 1 } \
	        line = line " " value[names[i]] } print line }' $$log || exit 1; \
	  done; } > model/check.txt
	cat model/check.txt
