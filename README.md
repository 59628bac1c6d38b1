# INUSO

INUSO is a first-order switched-capacitor delta-sigma modulator on SKY130
that measures and trims its own input offset at start-up. It digitises slow
housekeeping and sensor voltages on a mixed-signal SoC, beside noisy digital
logic. Its main figure is a residual input offset of at most 1.2 mV after
calibration. At start-up one half of the sampling capacitor takes V_REF and
the other ground, which forces an input of V_REF/2; a successive-approximation
search sets a 5-bit signed trim current in the amplifier from the ones counted,
with the two halves swapped for half of the clocks so that their mismatch
cancels.

This state: the six analog blocks are transistor netlists; the amplifier
with its trim DAC (inuso_core) is drawn (layout/inuso_core.py), its matched
placement checked from the GDS (layout/check_placement.py), and simulated
as extracted from its layout in every row that holds it. Mismatch is closed
by cal_mc (40 samples at each corner) on the loop equation of model/loop.py,
and the model bench compares that model with the transistors at every
corner. The calibration logic (rtl/inuso_cal.sv) is checked around the
model in Icarus (cal_logic, cal_reset) and goes through the kit's stock
OpenROAD flow (cal_flow). The input pin is measured through sources of 1 to
100 kΩ (10 kΩ held within 0.1 mV as a row), and supply steps over the whole
clock period, each from the mean effective input. The datasheet is
[doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
            +------------------------------ inuso_mod ----------------------------+
 vin  ------|-> inuso_sw: C_sa, C_sb (2 x 125 fF MIM), C_i (8 x 125 fF),         |
 vref ------|   1 pF MIM on vin, bootstrapped vin/vcm/sum/reset nfets,         |
 vcm  ------|   vref pfets, ground nfets, drivers decoding p1d, p2d, q, cal,   |
            |   swap, rst_n                                                      |
            |        | sum                         ^ q, cal, swap, rst_n           |
            |        v                             |                               |
            |   inuso_core (drawn) = inuso_amp (two-stage Miller, NMOS pair,     |
            |                R_z triode nfet, C_c MIM) + inuso_trim (32-unit    |
 trim[4:0] -|---------------------------^           signed current DAC) --vo-->|
            |                                                  inuso_comp --q----|--> q
 ibias -----|-> inuso_bias --vbn--> core, comp, clkgen         (preamp, StrongARM |
 clk -------|-> inuso_clkgen: delay D from two MIM ramps,      latch, SR, FF)     |
            |   NOR latch, gaps --p1,p1d,p2,p2d (+b)--> sw, comp                  |
 rst_n -----|---------------------------------------------> sw (reset), comp (FF) |
 cal, swap -|---------------------------------------------> sw                     |
            +-------------------------------------------------------------------+
```

Each integrator step is (C_s/C_i)(V_in − V_REF·q) with C_s/C_i = 1/4; q = 1
when vo is above vcm. The clock generator delays both clk edges by D (49 to
74 ns over the corners, clk_timing, schematic) so that every sampling instant
sits in the quiet middle of a clk half-period, away from the supply steps that
the SoC's logic makes on the clk edges.

## Results

From `signoff run signoff/inuso.toml` in CI's clean-clone run at 7fe6953
(doc/results/signoff_inuso.table.md):
inuso_core extracted from its layout, the other blocks from their netlists
(signoff's table calls such a row "on the schematic", since those blocks have
no layout). Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, −40 C), ss_hot
(1.62 V, 85 C), ff_hot (1.98 V, 85 C). Mismatch rows: the worst of 40
fixed-seed samples at each corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| count_typ: ones in 128 clocks, V_in = 0.45 V, trim 0, quiet supply | 48 ± 2 at tt | 48 | – | – | – | mod_quiet |
| count: the same with a 50 mV square on VDD, edges on the clk edges | 48 ± 2 | 48 | 48 | 48 | 48 | mod_ripple |
| veff (printed): mean effective input less V_in over an 8-clock window after the counted clocks, with the square (tt: also quiet) | – | +0.017 (quiet +0.139) | −0.181 | −0.029 | +0.141 | mod_ripple, mod_quiet |
| idd: supply current | ≤ 500 µA at tt | 195.9 µA | – | – | – | mod_quiet |
| gain: amplifier DC gain | ≥ 62 dB | 80.7 | 77.5 | 78.2 | 81.2 | amp_gain |
| pm: phase margin, phase-2 load | ≥ 55° | 73.7 | 66.7 | 87.0 | 87.9 | amp_loop |
| psrr: from VDD, worst of DC to 1 kHz | ≥ 50 dB | 93.1 | 68.5 | 93.1 | 96.9 | amp_psrr |
| settle: 0.3 V step to 0.1 %, worst of both directions | ≤ 80 ns | 27.8 | 32.8 | 34.4 | 28.0 | int_step |
| residual: offset after calibration, worst of 40 | ≤ 1.2 mV | 0.272 | 0.280 | 0.335 | 0.341 | cal_mc |
| residual, signed: range of 40 | – | −0.272 to +0.254 | −0.178 to +0.280 | −0.335 to +0.261 | −0.341 to +0.210 | cal_mc |
| offset_before (stretch, printed): worst \|offset\| of 40 | – | 2.54 | 2.50 | 2.47 | 2.73 | cal_mc |
| trim_sign (own row): integrator's trim step, +15 against 0, least of 40 | ≥ +0.25 mV per code | +0.540 | +0.474 | +0.594 | +0.594 | cal_mc |
| mode_diff (own row): calibration less normal mode, range of 40 | within ±0.1 mV | +0.014 to +0.032 | +0.008 to +0.026 | +0.022 to +0.040 | +0.022 to +0.070 | cal_mc |
| charge_normal (own row): normal-mode charge term, range of 40 | within ±0.5 mV | −0.027 to +0.170 | −0.081 to +0.102 | −0.076 to +0.103 | +0.019 to +0.260 | cal_mc |
| model_match: model count against the transistor count, 128 clocks at 0.45 V | ≤ 1 | 0 | 0 | 0 | 0 | model |
| veff_error (own row): model less transistors, mean effective input over an 8-clock settled window, normal mode | within ±0.1 mV | −0.000 | −0.006 | −0.004 | +0.005 | model |
| source_10k (own row): the source's share of the mean effective input through 10 kΩ less through 1 kΩ, V_in = 1.05 V | within ±0.1 mV | −0.017 | −0.030 | −0.036 | −0.038 | pin_source |
| cal_veff_error (own row): the same in calibration mode | within ±0.1 mV | −0.007 | −0.003 | +0.001 | +0.002 | model |
| sndr (stretch): the linear model's SNR at −6 dBFS in an ideal 1 kHz band (no decimation filter), its 1/f part unbounded below; noise an estimate | ≥ 78 dB | 85.0 | 86.6 | 84.0 | 83.2 | model |
| cal_clocks: rst_n's release to done, worst case of the logic bench | ≤ 25,000 | 20,503 (no corner) | | | | cal_logic |
| cal_bench: failed checks of the logic bench around the model | 0 | 0 of 26 cases (no corner) | | | | cal_logic |
| cal_reset: unknown output bits after reset, RTL and synthesised netlist | 0 | 0 (no corner) | | | | cal_reset |
| setup_slack, hold_slack: routed logic, 5 % derate (ns) | ≥ 0 | 15.845 setup (slow), 0.116 hold (fast) | | | | cal_flow |
| route_drc: routing DRC and antenna violations | 0 | 0 | | | | cal_flow |

cal_mc's found codes span −5 to +5 and none saturates; the residual is a
model figure on each sample's transistor-measured trim table, capacitors and
normal- and calibration-mode steps, read after one settling clock at a
setting held within 0.03 mV of a long accurate run of the same sample at
every corner (doc/results/cal_mc_setting.txt). The half count centres the
residual: its mean is −0.08 to +0.07 mV at each corner. The trim step on
the loop (trim_sign's figure) reaches 0.608 mV at ss_hot and 0.611 mV at
ff_hot, above the 0.6 mV at 85 C that the architecture's Blocks table gives
the trim DAC (signoff/pending); the residual budget carries 0.61. The
model bench's calibration-mode transistor run is 16 clocks long, for its
window alone; it prints no count. The logic's figures come from its own benches
(no transistor corner; the slack at ss_n40C_1v60 and ff_n40C_1v95 of
sky130_fd_sc_hd). signoff/inuso.toml's two faults are caught: the SAR with
its half count dropped by cal_logic's +3.3 mV case (9 failed checks), and
trim bit 3 on four units by `make trim-gap-check` (cal_mc at tt, seed 5,
misses the residual row). The drawn core
(`signoff run signoff/inuso_core.toml`, kind analog): DRC clean in the kit's
KLayout deck and in Magic, LVS matched uniquely (59 devices and 34 nets as netgen
combines them), 6387 µm², gain 80.72 dB (tt), 77.46
(ss_cold), 81.23 (ff_hot) on its extraction, and its two planted faults
caught (the mirror's diode on x1 by the gain row, a finger of the input pair
on the other device by LVS); its placement test (layout/check_placement.py)
passes and catches its planted slips. At the crossing sf, −40 C, 1.62 V
(signoff/inuso_cross.toml) the comparator makes no wrong decision, the
modulator counts 112 at V_in = 1.05 V (counted at 2 ns there: 1.05 V sits
on a count boundary: design notes) and the amplifier's PSRR is
57.2 dB (≥ 50).

![inuso_core layout](doc/plots/inuso_core_layout.png)

*inuso_core as drawn by layout/inuso_core.py (6387 µm²): one n-well on top
holds the trim inverters' pfets, the DAC's row of 40 long pfets, the
cross-quad mirror (two rows, as the pair) and M6; below it, in one p+ ring, the nfets: the trim's
switches, the reference stack, the cross-quad input pair (centre) with the
tail beside it, and M7; C_c's 8 MIM units on the right.*

![mod_quiet at tt](doc/plots/mod_quiet_tt.png)

*mod_quiet, tt: vo stays bounded while q's density follows V_in (48 ones in
128 clocks at 0.45 V of 1.2 V); below, the clocks and phases around one
decision.* Drawn by `make plot` (scripts/plot_mod_quiet.py).

doc/design_review.rst holds the design review's cases (R1 to R33, S1 to S3;
R27 and R29 to R33 not built yet) with the run behind each; doc/results/ the printouts of the review benches,
the crossings, the sweeps of the input pin's source and the supply square's delay.

## Using it

Tools the project needs: ngspice, KLayout's Python module (for the layout
script), Magic and netgen (through signoff), Icarus Verilog, Yosys and
OpenROAD with ORFS at $FLOW_HOME (for the logic), the SKY130 kit at
$PDK_ROOT, Python 3 with pytest, numpy, scipy and matplotlib
(scripts/setup.sh installs them from Debian where they are missing, and
cocotb 2.1.0 from PyPI into build/venv), and **`signoff`**, the machine's
sign-off command, which supplies the kit's models and corners to every bench
and judges the rows, the layout's DRC and LVS and the faults. Only a
`signoff run` whose last line is **SIGNOFF PASS** is signed off; SIGNOFF
OPEN means that what failed is listed in signoff/pending.

    make count                        # the main job: mod_quiet at tt, prints ones and idd_ua
    make test                         # the project's own tests (measurements, model, netlist rules)
    make gds                          # the drawn core: build/gds/inuso_core.gds and its PNG
    make placement                    # the drawn core's matched placement, read from its GDS
    make sim BENCH=int_step CORNER=ss_hot   # one bench at one corner
    make model CORNER=ss_hot          # the model against the transistors at one corner
    make cal-logic cal-reset cal-flow # the calibration logic's benches and its flow
    make trim-gap-check               # the own check of the trim DAC's planted fault
    make signoff                      # the whole sign-off of the modulator
    make review review-corners review-ron   # the design-review benches, into doc/results/
    make crossings ripple-sweep cal-steps cal-mc-setting model-window-setting long-setting   # longer runs, into doc/results/
    make source-sweep step-sweep step-split   # the input pin through 1 to 100 kohm, the supply square's delay and its path
    make count-curve datasheet-plots model-plots   # the datasheet's runs and plots
    make plot                         # doc/plots/mod_quiet_tt.png

CI (.ci/run) installs what it uses, runs `make test`, draws the core, runs
`signoff run` on each configuration in signoff/ side by side (printing each
bench's time) and prints signoff/pending. In a clean clone with an empty
HOME at 7fe6953 it took 17.5 min on the 8 threads, and signoff/inuso.toml,
signoff/inuso_core.toml and signoff/inuso_cross.toml ended in SIGNOFF PASS.
The architecture's CPU budget (R28) is no growth in the signoff runs' CPU
from df817ed on the same machine. Two earlier clean-clone runs each of
df817ed and 694e122, and one each of 4e5beb3 (which differs from 694e122 in
a comment) and 7fe6953 on a later day:

| Signoff runs, CPU-s (clean clone, 8 threads) | df817ed | 694e122 | 4e5beb3, later day | 7fe6953, later day |
|---|---|---|---|---|
| all, from the shell's `times` | 6981, 6748 | 6452, 6457 | 7457 | 7305 |
| cal_mc, 160 runs (a run) | 3954, 3676 (24.7, 23.0) | 4370, 4405 (27.3, 27.5) | 5124 (32.0) | 4852 (30.3) |
| model bench, 4 corners | 1325, 1364 | 895, 856 | 1020 | 1017 |
| mod_ripple, 4 runs | 839, 846 | 571, 570 | 615 | 580 |
| pin_source, 4 runs | – | – | – | 285 |
| mod_quiet, tt | 235, 233 | 125, 142 | 147 | 127 |
| mod_quiet, crossing | 224, 220 | 187, 189 | 206 | 188 |
| int_step, 4 runs | 299, 314 | 122, 133 | 143 | 132 |
| comp_margin, crossing | 87, 89 | 68, 54 | 62 | 60 |
| cal_flow | 102, 104 | 96, 95 | 116 | 106 |

Deck benches are timed from each run log's birth to its last write (one
ngspice thread a run); cal_mc, the model bench and cal_flow print their own
CPU. The longest single run is a corner of the model bench (274 CPU-s at
7fe6953). The machine ran about 15 % slower on the later day, and runs of
one commit spread by up to 10 %. pin_source's row (source_10k) adds
285 CPU-s, about 4 %, which no cheaper setting pays for yet: on the same
day 7fe6953 read 2 % below 4e5beb3 only because cal_mc's runs were faster,
so the budget is open in signoff/pending. A second clean-clone run the
same day, at 818b0ec (the reference copy moved into one include), read
7468 CPU-s (cal_mc 4958, model 957, mod_ripple 720, pin_source 242) in
18.0 min, SIGNOFF PASS. The settings behind the figures
and their checks against accurate runs: doc/attempts/cpu-budget.md, make
cal-mc-setting, model-window-setting and long-setting (doc/results/).

## Layout of the sources

- spice/: one block a file, hand-written, with the reason for each size
  beside the device (inuso_trim.spice is typed out by spice/inuso_trim.py,
  committed beside it); inuso_core and inuso_mod wire them.
- layout/inuso_core.py: the core's layout (klayout module), written to
  build/gds/.
- bench/: plain ngspice decks, one for each row and for each review bench;
  cal_mc's decks (cal_mc_table.inc, cal_mc_steps.inc) are run by
  scripts/cal_mc.py.
- model/: loop.py (the loop equation, its noise, the reference SAR and the
  parameter file), run.py (the model's runs: both modes, the SNDR record,
  the count curve), spectrum.py; scripts/model_bench.py takes the
  parameters from block runs and compares the model with the transistors.
- rtl/inuso_cal.sv: the calibration logic; bench/cal_logic/ (cocotb around
  the model) and bench/cal_reset_tb.sv are its benches, run by
  scripts/cal_logic.py and scripts/cal_reset.py.
- flow/: the ORFS configuration, constraints and the per-corner timing
  script; scripts/cal_flow.py runs the flow in build/flow/ and reads it.
- scripts/: measure.py (the count of ones, the mean effective input, the
  two-copy shares and the settling time), source_table.py and
  step_split.py (the input pin's and the supply square's tables), cal_mc.py
  (one mismatch sample's calibration), the plots, with tests in tests/.
- signoff/: the configurations, the locked limits (an exact copy), the
  faults' patches and pending.
- doc/: datasheet.md, design_review.rst, design-notes.md (each design
  failure, its cause and fix), results/, plots/.
