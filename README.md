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

This state: the six analog blocks are first-cut transistor netlists, wired
into the whole modulator and simulated on the schematic (the blocks' SPICE
netlists, junction areas and estimated wire loads) at all four corners. The
calibration logic, the model, the mismatch runs and the drawn core are not
built yet: signoff/pending lists them.

## Block diagram

```
            +------------------------------ inuso_mod ----------------------------+
 vin  ------|-> inuso_sw: C_sa, C_sb (2 x 125 fF MIM), C_i (8 x 125 fF),         |
 vref ------|   bootstrapped vin/vcm/sum/reset nfets, vref pfets, ground nfets, |
 vcm  ------|   drivers decoding p1d, p2d, q, cal, swap, rst_n                   |
            |        | sum                         ^ q, cal, swap, rst_n           |
            |        v                             |                               |
            |   inuso_core = inuso_amp (two-stage Miller, NMOS pair, C_c MIM,    |
            |                R_z triode nfet) + inuso_trim (32-unit signed       |
 trim[4:0] -|---------------------------^           current DAC into x1/x2) --vo-->|
            |                                                  inuso_comp --q----|--> q
 ibias -----|-> inuso_bias --vbn--> amp, trim, comp, clkgen   (preamp, StrongARM  |
 clk -------|-> inuso_clkgen: delay D from two MIM ramps,      latch, SR, FF)     |
            |   NOR latch, gaps --p1,p1d,p2,p2d (+b)--> sw, comp                  |
 rst_n -----|---------------------------------------------> sw (reset), comp (FF) |
 cal, swap -|---------------------------------------------> sw                     |
            +-------------------------------------------------------------------+
```

Each integrator step is (C_s/C_i)(V_in − V_REF·q) with C_s/C_i = 1/4; q = 1
when vo is above vcm. The clock generator delays both clk edges by D (45.1 to
74.2 ns over the corners, clk_timing, schematic) so that every sampling instant sits in
the quiet middle of a clk half-period, away from the supply steps that the
SoC's logic makes on the clk edges.

## Results

Every figure below is from the schematic (no block is drawn yet), printed by
the named bench at the named corner in the whole `signoff run
signoff/inuso.toml` (the review figures below the table: by
`signoff sim` of the bench). Corners: tt (1.8 V,
27 C), ss_cold (1.62 V, −40 C), ss_hot (1.62 V, 85 C), ff_hot (1.98 V, 85 C).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| count_typ: ones in 128 clocks, V_in = 0.45 V, trim 0, quiet supply | 48 ± 2 at tt | 48 | – | – | – | mod_quiet |
| count: the same with a 50 mV square on VDD, edges on the clk edges | 48 ± 2 | 48 | 48 | 48 | 48 | mod_ripple |
| idd: supply current | ≤ 500 µA at tt | 199.0 µA | – | – | – | mod_quiet |
| gain: amplifier DC gain | ≥ 62 dB | 79.8 | 74.5 | 76.5 | 80.7 | amp_gain |
| pm: phase margin, phase-2 load | ≥ 55° | 74.1 | 67.3 | 86.0 | 85.6 | amp_loop |
| pm in reset (β = 1), printed | (≥ 45° target) | 67.4 | 57.2 | 81.4 | 81.4 | amp_loop |
| psrr: from VDD, worst of DC to 1 kHz | ≥ 50 dB | 97.1 | 63.7 | 80.2 | 94.5 | amp_psrr |
| settle: 0.3 V step to 0.1 %, worst of both directions | ≤ 80 ns | 23.0 | 27.2 | 26.3 | 20.1 | int_step |
| trim_sign (the project's row): trim step of the transistor integrator, +15 against −16 | ≥ +0.25 mV per code | +0.520 | +0.458 | +0.570 | +0.585 | cal_steps |
| residual offset after calibration, 40 samples | ≤ 1.2 mV | not built | | | | cal_mc |
| model_match, sndr | ≤ 1 count; ≥ 78 dB (stretch) | not built | | | | model |
| cal_clocks, cal_bench, cal_reset, slack, route_drc | see the specification | not built | | | | cal_logic, cal_reset, cal_flow |

Design-review benches at tt (schematic; printouts in doc/results/): the trim
table's slope is +0.509 mV per code with DNL 0.0065 step and a reach of
−8.16 to +7.63 mV (trim_table); on the transistor integrator a positive code
raises the effective input by 0.52 mV per code, and calibration mode reads
0.27 mV above normal mode, against 0.1 mV in the residual budget, an open
item (cal_steps); every switch is below 1.8 kΩ at tt and 4.2 kΩ at ss_cold
and 1.57 V (sw_ron). doc/review.md has the whole review table.

![mod_quiet at tt](doc/plots/mod_quiet_tt.png)

*mod_quiet, tt, schematic: vo stays bounded while q's density follows V_in
(48 ones in 128 clocks at 0.45 V of 1.2 V); below, the clocks and phases
around one decision.* Drawn by `make plot` (scripts/plot_mod_quiet.py).

## Using it

Tools the project needs: ngspice, the SKY130 kit at $PDK_ROOT, Python 3 with
pytest, numpy and matplotlib (scripts/setup.sh installs the Python packages
from Debian where they are missing), and **`signoff`**, the machine's sign-off
command, which supplies the kit's models and corners to every bench and
judges the rows. Only a `signoff run` whose last line is **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that what failed is listed in signoff/pending.

    make count                        # the main job: mod_quiet at tt, prints ones and idd_ua
    make test                         # the project's own tests (measurements, netlist rules)
    make sim BENCH=int_step CORNER=ss_hot   # one bench at one corner
    make signoff                      # the whole sign-off, as CI runs it
    make review review-corners review-ron   # the design-review benches, into doc/results/
    make plot                         # doc/plots/mod_quiet_tt.png

CI (.ci/run) installs what it uses, runs `make test`, runs `signoff run` on
each configuration in signoff/ and prints signoff/pending.

## Layout of the sources

- spice/: one block a file, hand-written, with the reason for each size
  beside the device (inuso_trim.spice is typed out by spice/inuso_trim.py,
  committed beside it); inuso_core and inuso_mod wire them.
- bench/: plain ngspice decks, one for each row and for each review bench.
- scripts/measure.py: the count of ones and the settling time, from the
  decks' tables (tests/test_measure.py).
- signoff/: the configuration, the locked limits (an exact copy) and pending.
- doc/: review.md (the design-review table), design-notes.md (each design
  failure, its cause and fix), results/ (review benches' printouts), plots/.
