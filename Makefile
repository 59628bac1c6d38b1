# INUSO: the modulator's main run, its tests, single benches and the sign-off.
# Every simulation goes through `signoff sim`, which supplies the kit's models
# for the corner, the temperature and the corner's parameters.
SHELL := /bin/bash
PY := /usr/bin/python3
CONFIG := signoff/inuso.toml
BENCH ?= mod_quiet
CORNER ?= tt
REVIEW_BENCHES := bias_copy sw_ron clk_timing comp_margin trim_table

.PHONY: all count test sim signoff review review-ron review-corners cal-steps cal-mc-setting model-window-setting long-setting plot setup gds placement clean

all: count

setup:
	@bash scripts/setup.sh

# The main job: the whole modulator on transistors at tt, 128 clocks at
# V_in = 0.45 V with trim code 0; prints the count of ones and the current.
count: setup gds
	signoff sim $(CONFIG) mod_quiet --corner tt

# The project's own tests: its measurement code and its netlists' rules.
test: setup
	$(PY) -m pytest -q tests

# One bench at one corner: make sim BENCH=amp_loop CORNER=ss_hot
sim: setup gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The whole sign-off, as CI runs it.
signoff: setup gds
	signoff run $(CONFIG)

# The benches that answer the design review, at tt; their printed figures are
# recorded in doc/results/ (failures too).
review: setup gds
	@mkdir -p doc/results
	@for b in $(REVIEW_BENCHES); do \
	  echo "== $$b"; \
	  /usr/bin/time -f "cpu $$b tt: %U s user, %S s system, %e s wall" \
	    signoff sim $(CONFIG) $$b --corner tt > doc/results/$$b.tt.txt 2>&1; \
	  echo "exit $$?" >> doc/results/$$b.tt.txt; cat doc/results/$$b.tt.txt; \
	done

# R2's sweep at the low corner, with the supply 50 mV under its minimum.
review-ron: setup gds
	@mkdir -p doc/results
	/usr/bin/time -f "cpu sw_ron ss_cold vdd=1.57: %U s user, %S s system, %e s wall" \
	  signoff sim $(CONFIG) sw_ron --corner ss_cold --at vdd=1.57 --out build/signoff/review-ron > doc/results/sw_ron.ss_cold_1v57.txt 2>&1; \
	  echo "exit $$?" >> doc/results/sw_ron.ss_cold_1v57.txt; cat doc/results/sw_ron.ss_cold_1v57.txt

# The review benches that the design review asks for at the other corners:
# the comparator's margin (R8), the clock timing, the trim table's step and
# reach (R4, R7) and the switches' on-resistance (R2), at ss_cold, ss_hot and
# ff_hot; each bench's printout goes to doc/results/BENCH.corners.txt.
CORNER_BENCHES := comp_margin clk_timing trim_table sw_ron
review-corners: setup gds
	@mkdir -p doc/results
	@for b in $(CORNER_BENCHES); do \
	  echo "== $$b"; \
	  /usr/bin/time -f "cpu $$b, 3 corners: %U s user, %S s system, %e s wall (-j 3)" \
	    signoff sim $(CONFIG) $$b --corner ss_cold,ss_hot,ff_hot -j 3 --out build/signoff/review.$$b > doc/results/$$b.corners.txt 2>&1; \
	  echo "exit $$?" >> doc/results/$$b.corners.txt; cat doc/results/$$b.corners.txt; \
	done

.PHONY: crossings ripple-sweep source-sweep step-sweep step-split

# Each block's shortest bench at the crossings, printouts and verdicts in doc/results/crossings.txt (failures too)
CROSS_CONFIG := bench/crossings.toml
CROSS_CORNERS := ss_cold_hv,ff_hot_lv,sf_cold,sf_hot,fs_cold,fs_hot,ss_hot_lowrc,ff_hot_highrc
CROSS_BENCHES := bias_copy clk_timing sw_ron comp_margin trim_table amp_gain amp_loop amp_psrr int_step
crossings: setup gds
	@mkdir -p doc/results
	@: > doc/results/crossings.txt
	@for b in $(CROSS_BENCHES); do \
	  echo "== $$b" | tee -a doc/results/crossings.txt; \
	  /usr/bin/time -f "cpu $$b: %U s user, %S s system, %e s wall (-j 2)" \
	    signoff sim $(CROSS_CONFIG) $$b --corner $(CROSS_CORNERS) -j 2 --out build/crossings/$$b >> doc/results/crossings.txt 2>&1; \
	  echo "exit $$?" >> doc/results/crossings.txt; \
	done; cat doc/results/crossings.txt

# R3: mod_ripple with the square's edges delayed across the clock period (tt: 8 phases, ss_hot: 4), into doc/results/ripple_sweep.txt
RIPPLE_TT := 0,25n,50n,75n,100n,125n,150n,175n
RIPPLE_SS_HOT := 0,50n,100n,150n
ripple-sweep: setup gds
	@mkdir -p doc/results
	@: > doc/results/ripple_sweep.txt
	@for run in tt:$(RIPPLE_TT) ss_hot:$(RIPPLE_SS_HOT); do \
	  corner=$${run%%:*}; \
	  /usr/bin/time -f "cpu $$corner: %U s user, %S s system, %e s wall (-j 4)" \
	    signoff sim $(CONFIG) mod_ripple --corner $$corner --at ripple_delay=$${run#*:} -j 4 --out build/ripple-sweep/$$corner >> doc/results/ripple_sweep.txt 2>&1; \
	  echo "exit $$?" >> doc/results/ripple_sweep.txt; \
	done; cat doc/results/ripple_sweep.txt

# The input pin through sources of 1, 10, 30 and 100 kohm at V_in = 0.15, 0.6
# and 1.05 V at the four corners: mod_veff's 128 counted clocks at its tight
# setting, then scripts/source_table.py's table of each source's share (less
# the 1 kohm run) and the pin's mean current, into doc/results/source_sweep.txt
SOURCE_JOBS ?= 8
source-sweep: setup gds
	@mkdir -p doc/results build
	@/usr/bin/time -f "cpu source-sweep, 48 runs: %U s user, %S s system, %e s wall (-j $(SOURCE_JOBS))" \
	  signoff sim $(CONFIG) mod_veff --corner tt,ss_cold,ss_hot,ff_hot --at rsrc=1k,10k,30k,100k --at vin=0.15,0.6,1.05 \
	  -j $(SOURCE_JOBS) --out build/source-sweep > build/source-sweep.txt 2>&1; status=$$?; \
	{ echo "Written by make source-sweep: signoff sim mod_veff, nominal models, the core extracted; then scripts/source_table.py."; \
	  cat build/source-sweep.txt; echo; $(PY) scripts/source_table.py build/source-sweep.txt || status=1; \
	  echo "exit $$status"; } > doc/results/source_sweep.txt; cat doc/results/source_sweep.txt; exit $$status

# The supply square's share of the mean effective input against its delay after the clk edges
# (supply_step, V_in = 0.6 V, decisions 8 to 15): tt every 10 ns and every 1 ns around both sampling
# instants, ss_hot every 20 ns and every 2 ns there, into doc/results/step_sweep.txt and
# doc/plots/step_sweep.png
STEP_TT := 0,10n,20n,30n,40n,44n,45n,46n,47n,48n,49n,50n,51n,52n,53n,54n,55n,56n,60n,70n,80n,90n,100n,110n,120n,130n,140n,144n,145n,146n,147n,148n,149n,150n,151n,152n,153n,154n,155n,156n,160n,170n,180n,190n
STEP_SS_HOT := 0,20n,40n,44n,46n,48n,50n,52n,54n,56n,57n,58n,60n,80n,100n,120n,140n,144n,146n,148n,150n,152n,154n,156n,157n,158n,160n,180n
step-sweep: setup gds
	@mkdir -p doc/results
	@echo "Written by make step-sweep: signoff sim supply_step, nominal models, the core extracted." > doc/results/step_sweep.txt
	@for run in tt:$(STEP_TT) ss_hot:$(STEP_SS_HOT); do \
	  corner=$${run%%:*}; \
	  /usr/bin/time -f "cpu $$corner: %U s user, %S s system, %e s wall (-j 3)" \
	    signoff sim $(CONFIG) supply_step --corner $$corner --at ripple_delay=$${run#*:} -j 3 --out build/step-sweep/$$corner >> doc/results/step_sweep.txt 2>&1; \
	  echo "exit $$?" >> doc/results/step_sweep.txt; \
	done; cat doc/results/step_sweep.txt
	$(PY) scripts/plot_step_sweep.py doc/results/step_sweep.txt doc/plots/step_sweep.png

# Which block carries the square into the sampled charge: supply_split at tt, the square 48 ns
# after the clk edges, with the stepped copy's blocks on the square or the quiet supply, and the
# core alone with its vcm and vref pins stiff, into doc/results/supply_step_split.txt
STEP_SPLITS := all: \
  core:--at=step_bias=0,--at=step_clkgen=0,--at=step_sw=0,--at=step_comp=0 \
  others:--at=step_core=0 \
  clkgen:--at=step_bias=0,--at=step_core=0,--at=step_sw=0,--at=step_comp=0 \
  core-stiff-pins:--at=step_bias=0,--at=step_clkgen=0,--at=step_sw=0,--at=step_comp=0,--at=rcm=1m,--at=rref=1m
step-split: setup gds
	@mkdir -p doc/results
	@: > doc/results/supply_step_split.runs.txt
	@for run in $(STEP_SPLITS); do \
	  name=$${run%%:*}; options=$${run#*:}; \
	  echo "== $$name" >> doc/results/supply_step_split.runs.txt; \
	  /usr/bin/time -f "cpu $$name: %U s user, %S s system, %e s wall" \
	    signoff sim $(CONFIG) supply_split --corner tt --at ripple_delay=48n $${options//,/ } \
	    --out build/step-split/$$name >> doc/results/supply_step_split.runs.txt 2>&1; \
	  echo "exit $$?" >> doc/results/supply_step_split.runs.txt; \
	done; cat doc/results/supply_step_split.runs.txt

# The integrator's steps in normal and calibration mode and at codes +15 and
# -16, at the four corners (about 20 CPU-min a corner), into
# doc/results/cal_steps.corners.txt: the mode difference and the trim sign on
# the transistor loop without mismatch, at the accurate setting.
cal-steps: setup gds
	@mkdir -p doc/results
	/usr/bin/time -f "cpu cal_steps, 4 corners: %U s user, %S s system, %e s wall (-j 4)" \
	  signoff sim $(CONFIG) cal_steps --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/cal-steps > doc/results/cal_steps.corners.txt 2>&1; \
	  echo "exit $$?" >> doc/results/cal_steps.corners.txt; cat doc/results/cal_steps.corners.txt

# The waveform of mod_quiet at tt (vo, vcm, q, the clocks) as doc/plots/mod_quiet_tt.png
plot: count
	$(PY) scripts/plot_mod_quiet.py build/signoff/inuso.sim.mod_quiet/spec/mod_quiet/tt/mod_wave.txt doc/plots/mod_quiet_tt.png

# cal_mc's transient at its chosen integration setting and settling clocks
# against a long reference (0.1 ns, reltol 1e-4, chgtol 1e-16 throughout, 21
# settling clocks) of the same sample, at every corner, nominal and on
# mismatch samples 1 and 2 (seeds 1 and 2): both runs' figures,
# their differences against 0.03 mV, the normal-mode figure of each settling
# pair and the CPU seconds of each go to doc/results/cal_mc_setting.txt.
cal-mc-setting: setup gds
	@mkdir -p doc/results build/signoff
	@signoff sim $(CONFIG) cal_mc_setting --corner tt,ss_cold,ss_hot,ff_hot -j 4 \
	  --out build/signoff/cal_mc_setting > build/signoff/cal_mc_setting.txt 2>&1; status=$$?; \
	signoff sim $(CONFIG) cal_mc_setting --corner tt,ss_cold,ss_hot,ff_hot --samples 2 -j 4 \
	  --out build/signoff/cal_mc_setting_mc > build/signoff/cal_mc_setting_mc.txt 2>&1 || status=$$?; \
	{ echo "Written by make cal-mc-setting: scripts/cal_mc.py --setting-check through signoff sim, the core extracted; nominal models, then mismatch samples 1 and 2."; \
	  cat build/signoff/cal_mc_setting.txt build/signoff/cal_mc_setting_mc.txt; \
	  for c in tt ss_cold ss_hot ff_hot; do echo "== $$c"; cat build/signoff/cal_mc_setting/spec/cal_mc_setting/$$c/command.log; \
	    for s in 1 2; do echo "== $$c sample $$s"; cat build/signoff/cal_mc_setting_mc/spec/cal_mc_setting/$${c}_sample_$$s/command.log; done; done; \
	  echo "exit $$status"; } > doc/results/cal_mc_setting.txt; cat doc/results/cal_mc_setting.txt

# The model bench's settled window at its setting (2 ns, cal_mc's tight
# tolerances) against the accurate one (0.1 ns, reltol 1e-4, chgtol 1e-16
# throughout), short runs of both modes, at ff_hot and ss_cold by default:
# the figures, their differences against 0.03 mV and the CPU seconds go to
# doc/results/model_window_setting.txt.
WINDOW_CORNERS ?= ff_hot,ss_cold
model-window-setting: setup gds
	@mkdir -p doc/results build/signoff
	@signoff sim $(CONFIG) model_window_setting --corner $(WINDOW_CORNERS) -j 1 \
	  --out build/signoff/model_window_setting > build/signoff/model_window_setting.txt 2>&1; status=$$?; \
	{ echo "Written by make model-window-setting: scripts/model_bench.py --window-check through signoff sim, nominal models, the core extracted."; \
	  cat build/signoff/model_window_setting.txt; \
	  for c in $$(echo $(WINDOW_CORNERS) | tr , ' '); do echo "== $$c"; cat build/signoff/model_window_setting/spec/model_window_setting/$$c/command.log; done; \
	  echo "exit $$status"; } > doc/results/model_window_setting.txt; cat doc/results/model_window_setting.txt

# The long transients at their settings against the accurate one (0.1 ns
# steps, 0.02 ns for int_step; reltol 1e-4, chgtol 1e-16): mod_ripple at the
# four corners, mod_quiet at tt and at the crossing (sf_cold, V_in = 1.05 V)
# on the count and the mean effective input, int_step at the four corners on
# the settling time, pin_source at the four corners (V_in = 0.15 and 1.05 V,
# 10 kohm)
# on the source's share; the five groups side by side, one ngspice thread a run,
# into doc/results/long_setting.txt. An accurate run of the modulator takes
# longer than signoff's 30 min time-out, so the configurations are read
# through copies in build/long-setting/config that add patience = 4.
# Each entry: configuration, bench, corners, figure, cores, further options
# (joined by +).
# One group can be rerun alone (make long-setting LONG_RUNS=...): the others'
# verdicts stay in the record.
LONG_RUNS = inuso:mod_ripple:tt,ss_cold,ss_hot,ff_hot:modulator:4: \
  inuso:mod_quiet:tt:modulator:1: \
  inuso_cross:mod_quiet:sf_cold:modulator:1:--at=vin=1.05 \
  inuso:int_step:tt,ss_cold,ss_hot,ff_hot:settle:2: \
  inuso:pin_source:tt,ss_cold,ss_hot,ff_hot:source:4:--at=vin=0.15,1.05+--at=rsrc=10k
long-setting: setup gds
	@mkdir -p doc/results build/long-setting/config
	@for config in inuso inuso_cross; do \
	  printf '%s\n' "# written by make long-setting" "include = \"signoff/$$config.toml\"" "patience = 4" \
	    > build/long-setting/config/$$config.toml; done; \
	pids=; for run in $(LONG_RUNS); do \
	  IFS=: read config bench corners what jobs extra <<< "$$run"; extra=$${extra//+/ }; \
	  out=build/long-setting/$$config-$$bench; rm -f $$out.verdict; \
	  { signoff sim build/long-setting/config/$$config.toml $$bench --corner $$corners $$extra --at accurate=0,1 -j $$jobs \
	      --out $$out > $$out.txt 2>&1; status=$$?; \
	    echo "== $$config $$bench $$extra (signoff sim exit $$status)"; \
	    $(PY) scripts/long_setting.py $$what $$out/spec/$$bench || status=1; exit $$status; } > $$out.verdict 2>&1 & \
	  pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for verdict in build/long-setting/*.verdict; do tail -n 1 $$verdict | grep -q '^setting agrees' || status=1; done; \
	{ echo "Written by make long-setting: signoff sim --at accurate=0,1, then scripts/long_setting.py; nominal models, the core extracted."; \
	  cat build/long-setting/*.verdict; echo "exit $$status"; } > doc/results/long_setting.txt; \
	cat doc/results/long_setting.txt; exit $$status

# The drawn core (inuso_core): build/gds/inuso_core.gds and doc/plots/inuso_core_layout.png
gds:
	$${PYTHON_EXE:-/opt/eda/bin/python3} layout/inuso_core.py

# The drawn core's matched placement: each row's finger order, the fingers beside the end dummies,
# the centroids and the trim bits' symmetry, read from build/gds/inuso_core.gds
placement: gds
	$${PYTHON_EXE:-/opt/eda/bin/python3} layout/check_placement.py build/gds/inuso_core.gds

clean:
	rm -rf build

# ---- DATASHEET PLOTS
# The datasheet's curves into doc/plots/, each drawn from a named run folder
# under build/plots/ (at most two ngspice runs at once). The cal_mc plot reads
# a whole sign-off run's values.csv (SIGNOFF_VALUES), as does the count
# curve's point at 0.45 V. The count curve needs the model's points as well
# (MODEL_POINTS, a CSV with the columns vin_v and ones), so it is drawn only
# when they are given.
.PHONY: datasheet-plots count-curve plot-count-curve
PLOTS := build/plots
SIGNOFF_VALUES ?= build/signoff/inuso/spec/values.csv
MODEL_POINTS ?=
COUNT_VIN := 0.15,0.3,0.6,0.75,0.9,1.05
COUNT_JOBS ?= 2

datasheet-plots: setup gds
	@mkdir -p $(PLOTS) doc/plots
	signoff sim $(CONFIG) trim_table --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out $(PLOTS)/trim_table
	signoff sim $(CONFIG) amp_loop --corner tt --out $(PLOTS)/amp_loop
	signoff sim $(CONFIG) int_step --corner tt,ss_hot -j 2 --out $(PLOTS)/int_step
	$(PY) scripts/plot_trim_table.py $(PLOTS)/trim_table doc/plots/trim_table.png
	$(PY) scripts/plot_amp_loop.py $(PLOTS)/amp_loop doc/plots/amp_loop_tt.png
	$(PY) scripts/plot_int_step.py $(PLOTS)/int_step doc/plots/int_step.png
	$(PY) scripts/plot_cal_mc.py $(SIGNOFF_VALUES) doc/plots/cal_mc.png
	@if [ -n "$(MODEL_POINTS)" ]; then $(MAKE) --no-print-directory plot-count-curve; \
	else echo "count curve not drawn: give MODEL_POINTS=FILE.csv (vin_v, ones)"; fi

# mod_quiet at tt at six more inputs (about 8 CPU-min each), into
# doc/results/count_curve.tt.txt with the netlist of each run. signoff sim
# exits 1 here, since it holds every input to row count_typ (48 +- 2, at
# 0.45 V alone); the target fails where an input has no count.
count-curve: setup gds
	@mkdir -p doc/results $(PLOTS)
	@/usr/bin/time -f "cpu mod_quiet tt, 6 inputs: %U s user, %S s system, %e s wall (-j $(COUNT_JOBS))" \
	  signoff sim $(CONFIG) mod_quiet --corner tt --at vin=$(COUNT_VIN) -j $(COUNT_JOBS) --out $(PLOTS)/count_curve \
	  > $(PLOTS)/count_curve.txt 2>&1; echo "exit $$?" >> $(PLOTS)/count_curve.txt
	@{ echo "Written by make count-curve: mod_quiet through signoff sim at tt, trim 0, 128 clocks, V_in = $(COUNT_VIN) V."; \
	  echo "signoff sim's exit 1 is its verdict on row count_typ, whose 48 +- 2 holds at 0.45 V alone."; \
	  cat $(PLOTS)/count_curve.txt; \
	  for run in $(PLOTS)/count_curve/spec/mod_quiet/*/; do \
	    echo "cells of $$(basename $$run): $$(sed -n 2p $$run/cells.spice)"; \
	  done; } > doc/results/count_curve.tt.txt
	@cat doc/results/count_curve.tt.txt
	$(PY) scripts/plot_runs.py count-curve doc/results/count_curve.tt.txt

plot-count-curve:
	@test -n "$(MODEL_POINTS)" || { echo "plot-count-curve: give MODEL_POINTS=FILE.csv (vin_v, ones)" >&2; exit 1; }
	$(PY) scripts/plot_count_curve.py doc/results/count_curve.tt.txt $(MODEL_POINTS) $(SIGNOFF_VALUES) doc/plots/count_curve_tt.png

# --- THE MODEL ------------------------------------------------------------------

.PHONY: model trim-gap-check model-plots

# The model bench at one corner: make model CORNER=ss_hot
model: setup gds
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)

# The own check of the trim DAC's fault: cal_mc at tt on the schematic, seed 5
# (samples 50001 and 50002; with bit 3 on four units the second sits at
# +1.09 mV, in the gap that this opens). signoff sim exits non-zero and prints
# "row residual, missed" when a residual exceeds 1.2 mV.
trim-gap-check: setup
	signoff sim $(CONFIG) cal_mc --corner tt --samples 2 --seed 5 --schematic -j 2 --out build/trim-gap

# ---- CALIBRATION LOGIC THROUGH ORFS
# inuso_cal from RTL to GDS on sky130hd under build/flow/ (about 3.5 min on
# two cores), its slack at the slow and fast corners and its violations, then
# the routed layout as doc/plots/inuso_cal_layout.png
.PHONY: cal-flow
FLOW_GDS := build/flow/results/sky130hd/inuso_cal/base/6_final.gds
cal-flow:
	$(PY) scripts/cal_flow.py
	klayout -zz -r flow/layout_png.py -rd gds=$(FLOW_GDS) \
	  -rd lyp=$${FLOW_HOME:-/opt/orfs/flow}/platforms/sky130hd/sky130hd.lyp -rd png=doc/plots/inuso_cal_layout.png

# ---- CALIBRATION LOGIC
# The logic's bench (cocotb cases around the model) and its reset test (RTL
# and Yosys netlist in Icarus), each through signoff sim into its own run
# folder; the CPU time is printed after the figures.
.PHONY: cal-logic cal-reset
cal-logic: setup
	/usr/bin/time -f "cpu cal_logic: %U s user, %S s system, %e s wall" \
	  signoff sim $(CONFIG) cal_logic --out build/logic/cal_logic

cal-reset: setup
	/usr/bin/time -f "cpu cal_reset: %U s user, %S s system, %e s wall" \
	  signoff sim $(CONFIG) cal_reset --out build/logic/cal_reset

# The model's curves at tt from a model bench run's parameter file (the whole
# sign-off's by default): the count against V_in beside mod_quiet's points,
# and the spectrum of a -6 dBFS sine
MODEL_RUN ?= build/signoff/inuso/spec/model/tt
model-plots:
	@mkdir -p build/model/plots
	$(PY) model/run.py $(MODEL_RUN)/model_parameters.json --out build/model/plots/tt_results.json \
	  --sndr --spectrum build/model/plots/tt_spectrum.csv --curve build/model/plots/tt_curve.csv
	$(PY) scripts/plot_spectrum.py build/model/plots/tt_spectrum.csv build/model/plots/tt_results.json doc/plots/model_spectrum_tt.png
	$(MAKE) --no-print-directory plot-count-curve MODEL_POINTS=build/model/plots/tt_curve.csv
