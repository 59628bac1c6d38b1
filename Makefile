# INUSO: the modulator's main run, its tests, single benches and the sign-off.
# Every simulation goes through `signoff sim`, which supplies the kit's models
# for the corner, the temperature and the corner's parameters.
SHELL := /bin/bash
PY := /usr/bin/python3
CONFIG := signoff/inuso.toml
BENCH ?= mod_quiet
CORNER ?= tt
REVIEW_BENCHES := bias_copy sw_ron clk_timing comp_margin trim_table

.PHONY: all count test sim signoff review review-ron review-corners plot setup clean

all: count

setup:
	@bash scripts/setup.sh

# The main job: the whole modulator on transistors at tt, 128 clocks at
# V_in = 0.45 V with trim code 0; prints the count of ones and the current.
count: setup
	signoff sim $(CONFIG) mod_quiet --corner tt

# The project's own tests: its measurement code and its netlists' rules.
test: setup
	$(PY) -m pytest -q tests

# One bench at one corner: make sim BENCH=amp_loop CORNER=ss_hot
sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The whole sign-off, as CI runs it.
signoff: setup
	signoff run $(CONFIG)

# The benches that answer the design review, at tt; their printed figures are
# recorded in doc/results/ (failures too). cal_steps has a row (trim_sign):
# its figures at every corner are taken from the whole sign-off run.
review: setup
	@mkdir -p doc/results
	@for b in $(REVIEW_BENCHES); do \
	  echo "== $$b"; \
	  signoff sim $(CONFIG) $$b --corner tt > doc/results/$$b.tt.txt 2>&1; \
	  echo "exit $$?" >> doc/results/$$b.tt.txt; cat doc/results/$$b.tt.txt; \
	done

# R2's sweep at the low corner, with the supply 50 mV under its minimum.
review-ron: setup
	@mkdir -p doc/results
	signoff sim $(CONFIG) sw_ron --corner ss_cold --at vdd=1.57 > doc/results/sw_ron.ss_cold_1v57.txt 2>&1; \
	  echo "exit $$?" >> doc/results/sw_ron.ss_cold_1v57.txt; cat doc/results/sw_ron.ss_cold_1v57.txt

# The review benches that the design review asks for at the other corners:
# the comparator's margin (R8), the clock timing, the trim table's step and
# reach (R4, R7) and the switches' on-resistance (R2), at ss_cold, ss_hot and
# ff_hot; each bench's printout goes to doc/results/BENCH.corners.txt.
CORNER_BENCHES := comp_margin clk_timing trim_table sw_ron
review-corners: setup
	@mkdir -p doc/results
	@for b in $(CORNER_BENCHES); do \
	  echo "== $$b"; \
	  signoff sim $(CONFIG) $$b --corner ss_cold,ss_hot,ff_hot -j 3 --out build/signoff/review.$$b > doc/results/$$b.corners.txt 2>&1; \
	  echo "exit $$?" >> doc/results/$$b.corners.txt; cat doc/results/$$b.corners.txt; \
	done

# The waveform of mod_quiet at tt (vo, vcm, q, the clocks) as doc/plots/mod_quiet_tt.png
plot: count
	$(PY) scripts/plot_mod_quiet.py build/signoff/inuso.sim.mod_quiet/spec/mod_quiet/tt/mod_wave.txt doc/plots/mod_quiet_tt.png

clean:
	rm -rf build
