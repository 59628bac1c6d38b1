# INUSO datasheet

INUSO is a first-order switched-capacitor delta-sigma modulator on SKY130
for slow housekeeping and sensor voltages on a mixed-signal SoC. It measures
and trims its own input offset at start-up, and its main figure is a residual
input offset of at most 1.2 mV after calibration. The modulator (inuso_mod)
is six transistor blocks built from nfet_01v8, pfet_01v8 and cap_mim_m3_1.
The calibration logic (inuso_cal) is SystemVerilog, synthesised onto
sky130_fd_sc_hd.

Each clock the integrator takes a step of (C_s/C_i)(V_in − V_REF·q), with
C_s/C_i = 1/4, and q = 1 when vo is above vcm. The density of ones in q is
V_in/V_REF. With V_REF = 1.2 V, 0.45 V gives 48 ones in 128 clocks.

Every figure below names its bench, its corner and its netlist, which is one
of these:

- **extracted**: inuso_core (the amplifier with its trim DAC) extracted
  from its layout, the other blocks from their SPICE netlists. signoff's
  own tables print "schematic" for such rows, because those blocks have no
  layout.
- **schematic**: the blocks' SPICE netlists alone, with estimated wire loads.
- **model**: the loop equation of the Python model, on parameters that
  transistor runs measured.

Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, −40 C), ss_hot (1.62 V, 85 C),
ff_hot (1.98 V, 85 C). Every corner has V_REF = 1.2 V, V_cm = 0.9 V, a 10 µA
bias current and a 5 MHz clock.

## Block diagram

```
            +----------------------------- inuso_mod -------------------------------+
 vin   ---->| inuso_sw: C_sa, C_sb (125 fF each), C_i (1 pF), 1 pF on vin,          |
 vref  ---->|   bootstrapped switches and their drivers                             |
 vcm   ---->|        | sum                                                          |
            |        v                                                              |
            | inuso_core: inuso_amp + inuso_trim --vo--> inuso_comp ----------------|--+--> q
 ibias ---->| inuso_bias --vbn--> core, comp, clkgen                                |  |
 clk   --+->| inuso_clkgen --p1, p1d, p2, p2d (+b)--> sw, comp                      |  |
         |  |        rst_n      cal      swap      trim0..trim4                     |  |
         |  +----------^---------^--------^-----------^-----------------------------+  |
         |             |         |        |           |                                |
         |  +----------+---------+--------+-----------+-----+                          |
         +->| inuso_cal: mod_rst_n  cal   swap    trim[4:0] |<-------------------------+
 rst_n ---->|   SAR search of the trim code                 |--> done
            +-----------------------------------------------+
```

In normal mode inuso_cal holds cal = 0, swap = 0 and the found code, and
releases inuso_mod's reset. The clock generator delays both clk edges by D
before it makes the phases, so that every sampling instant falls in the quiet
middle of a clk half-period, away from the supply steps that the SoC's logic
makes on the clk edges.

## Ports

inuso_mod:

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vin | in | analog | input voltage, sampled on C_s in phase 1 of normal mode; 1 pF MIM to vss inside |
| vref | in | analog, 1.2 V | DAC reference; in calibration also sampled by one half of C_s |
| vcm | in | analog, 0.9 V | the amplifier's non-inverting input, C_s's right plates in phase 1, and the comparator's reference |
| ibias | in | current, 10 µA | bias current into the bias mirror's diode |
| clk | in | logic, vdd | 5 MHz, 50 % duty |
| rst_n | in | logic, vdd | low: C_i is shorted in phase 1 and q is cleared; rst_n is latched in phase 1, so the sum switch stays open through the whole phase 2 of a reset clock even when rst_n rises on the clk edge inside it |
| cal | in | logic, vdd | 1: calibration mode, the vin switches stay open |
| swap | in | logic, vdd | in calibration mode, the half that samples vref: C_sa for 0, C_sb for 1 |
| trim0..trim4 | in | logic, vdd | trim code c in two's complement (trim4 the sign); a positive code raises the count, about 0.5 mV of input a code |
| q | out | logic, vdd | the decision, 1 when vo is above vcm |
| vdd | supply | 1.62 to 1.98 V | |
| vss | ground | | |

inuso_cal:

| Pin | Direction | Function |
|---|---|---|
| clk | in | the modulator's clk |
| rst_n | in | active low, asserted asynchronously and released on clk |
| q | in | inuso_mod's q |
| cal | out | to inuso_mod's cal; high during the search |
| swap | out | to inuso_mod's swap; high for the second 2048 counted clocks of each step |
| trim[4:0] | out | to trim4..trim0; trim4 = NOT u4, trim3..0 = u3..0 of the offset-binary code u = c + 16 |
| mod_rst_n | out | to inuso_mod's rst_n; low in reset and in the reset clock of each step |
| done | out | high once the code is found and held |

## Timing

clk has a period T of 200 ns. The figures are those of clk_timing (schematic
of inuso_bias and inuso_clkgen) and comp_margin (schematic of inuso_bias,
inuso_clkgen and inuso_comp).

| Event | Requirement | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| delay D, clk rising to p1 rising (ns) | 40 to 80 | 57.0 | 74.0 | 64.0 | 49.2 |
| delay D, clk falling to p2 rising (ns) | 40 to 80 | 57.1 | 74.2 | 64.1 | 49.3 |
| p1 high, p2 high (ns) | ≥ 90 | 95.0, 94.8 | 93.2, 92.8 | 92.3, 92.0 | 95.9, 95.7 |
| non-overlap of the phases (ns) | ≥ 2 | 3.31 | 4.35 | 5.26 | 2.79 |
| p1d after p1, p2d after p2, falling (ns) | ≥ 1 | 1.49 | 2.22 | 2.18 | 1.16 |
| clk falling to p1 falling, where q changes (ns) | | 52.0 | 67.3 | 56.3 | 45.1 |
| q settled before p2d rises (ns) | ≥ 2 | 5.98 | 8.14 | 9.22 | 4.96 |

- The comparator decides while p1 and clk are both high, and its output
  flip-flop puts the decision out on q when p1 falls, D after the falling clk
  edge.
- inuso_cal takes q on the rising clk edge, about 30 ns after q has changed
  at the slowest corner (ss_cold).
- inuso_cal drives cal, swap, trim and mod_rst_n just after the rising clk
  edge, long before the phase-1 sampling instant that follows (p1 falling, at
  least 145 ns later).
- The search takes 5 steps of 4100 clocks, 20,500 clocks in all (4.1 ms at
  5 MHz). cal_logic counts 20,503 clocks from rst_n's release to done: two
  in the reset synchroniser, one start clock and the search.

## Normal operation

With rst_n high and cal = 0, C_s samples vin against vcm in phase 1 and moves
its charge into C_i in phase 2, with its left plates on vref or ground as q
decides. Bottom-plate sampling is used: the right-plate switches open on p1
and p2, the left-plate switches on the delayed p1d and p2d, so only the right
plates' charge injection is sampled, and it is the same in both modes. The
count of ones over N clocks approximates N·V_in/V_REF, less the input offset
that calibration leaves.

The trim code on trim0..trim4 sets a signed current into the first stage's
load, which adds c × 0.48 to 0.59 mV to the effective input (trim_table,
extracted). A positive code raises the count.

## The input pin

vin carries 1.0 pF of MIM to vss inside inuso_sw at all times, and C_s
(250 fF) joins it while the vin switches are closed, in phase 1 of normal
mode. Each clock the pin gives up the charge with which the vin switches'
bootstrap driver lifts its gate node and its capacitor's bottom plate, so
it draws a mean current from the source even at DC, and it recovers from
that kick through the source with τ = R_s × 1.25 pF before the sample is
taken (p1 falling, about 90 ns after the switches close). C_s's own charge
kick alternates with q and leaves no mean error.

Pin current, mean over 128 counted clocks through 1 kΩ (nA; mod_veff,
extracted core, make source-sweep, doc/results/source_sweep.txt):

| Corner | V_in = 0.15 V | 0.6 V | 1.05 V |
|---|---|---|---|
| tt | 77 | 96 | 120 |
| ss_cold | 68 | 96 | 123 |
| ss_hot | 76 | 94 | 120 |
| ff_hot | 77 | 98 | 116 |

The source's share of the mean effective input is the figure through R_s
less that through 1 kΩ, at the same corner and V_in (mV; the same runs; the
circuit's own offset at code 0 is in both):

| Corner | V_in (V) | 10 kΩ | 30 kΩ | 100 kΩ |
|---|---|---|---|---|
| tt | 0.15 | −0.012 | −0.779 | −5.457 |
| tt | 0.6 | −0.015 | −1.197 | −7.693 |
| tt | 1.05 | −0.021 | −1.587 | −10.948 |
| ss_cold | 0.15 | −0.026 | −1.047 | −5.657 |
| ss_cold | 0.6 | −0.038 | −1.558 | −8.380 |
| ss_cold | 1.05 | −0.049 | −2.112 | −12.118 |
| ss_hot | 0.15 | −0.028 | −1.192 | −5.839 |
| ss_hot | 0.6 | −0.032 | −1.541 | −8.154 |
| ss_hot | 1.05 | −0.042 | −1.960 | −11.745 |
| ff_hot | 0.15 | +0.027 | −0.238 | −4.263 |
| ff_hot | 0.6 | −0.025 | −0.844 | −7.014 |
| ff_hot | 1.05 | −0.045 | −1.201 | −9.085 |

ss_hot at 0.6 V is from the same four runs at 2 ns steps, since the sweep's
1 kΩ run there lost one integrator step to a solver fault at 5 ns (design
notes). Through 30 kΩ and more the share scatters by about 0.1 mV with the
q pattern's rare slips over 128 clocks.

Through 10 kΩ the share stays within ±0.1 mV at every corner and V_in
(row source_10k in CI: pin_source at V_in = 1.05 V, where the pin draws
the most; −0.017 mV at tt, −0.030 at ss_cold, −0.036 at ss_hot and −0.038
at ff_hot). 10 kΩ is the largest source for 0.1 mV of
error that the design holds. Through 30 kΩ the pin has not recovered from
the driver's kick by the sampling instant, and three attempts to bring it
within 0.1 mV (less decoupling, the driver's charge from a reservoir, a
reservoir with dummy switches) missed (design notes). Through 100 kΩ a
switch whose bootstrap lifts its gate from vin cannot reach 0.1 mV, since
that needs a mean current under 1 nA, less than the gate node's own charge
each clock. A source above 10 kΩ needs a buffer in front of vin. A large
capacitor at the pin alone trades the kick for the mean current's drop,
R_s × I (about 3 mV through 30 kΩ).

## Supply steps

The SoC's logic switches on the clk edges, and the sampling instants follow
each clk edge by S, 45.1 to 67.3 ns over the corners (Timing table), so a
step there has died away by then. A 50 mV square on VDD with 1 ns edges on
the clk edges moves the mean effective input by −0.11 mV at tt and ss_hot
(supply_step, V_in = 0.6 V, decisions 8 to 15 against a copy on a quiet
supply, extracted core), and the count holds 48 ± 2 at every corner (row
count, mod_ripple).

A step shortly before a sampling instant is another matter. The amplifier's
output follows VDD within 1 ns (its stage-2 pfet holds the Miller node to
VDD and C_c holds vo to that node), the summing node follows vo through
C_i, and its deviation where p2 falls is sampled as input (make step-split,
doc/results/supply_step_split.txt). The sweep of the square's delay over
the clock period (make step-sweep, doc/results/step_sweep.txt) gives:

| Corner | Error above 2 mV for delays after the clk edges of | Worst | Sampling instants after the clk edges | Elsewhere |
|---|---|---|---|---|
| tt | 45 to 51 ns, 144 to 151 ns | −25.2 mV at 47 ns, +27.0 mV at 147 ns | 52 and 152 ns | within 1.6 mV |
| ss_hot | 46 to 56 ns, 144 to 156 ns | −26.4 mV at 54 ns, +25.0 mV at 154 ns | 56 and 156 ns | within 1.8 mV |

Keep supply steps out of the window from S − 20 ns to S + 2 ns after each
clk edge. S is the Timing table's clk falling to p1 falling, and p2 falls
within 0.3 ns of the same delay after the rising edge (the table's D and
high times):

| Corner | Keep-out after each clk edge (ns) |
|---|---|
| tt | 32.0 to 54.0 |
| ss_cold | 47.3 to 69.3 |
| ss_hot | 36.3 to 58.3 |
| ff_hot | 25.1 to 47.1 |

The earliest points of the sweep above 2 mV lie 8.0 ns (tt) and 12.3 ns
(ss_hot) before an instant. At ss_hot it still reads 1.25 mV 16.3 ns before
an instant and 1.80 mV 0.7 ns after one (140 and 157 ns). Every delay that
it ran outside the window reads within 0.14 mV. Away from the instants its
points lie 10 ns apart at tt and 20 ns apart at ss_hot, so the window's
early edge is resolved no finer than that. ss_cold and ff_hot were not
swept, and their windows are placed by S alone. The architecture's target
of 2 mV at any delay is not met: three attempts on the amplifier's
compensation missed it, the best reading −4.65 mV at 48 ns (tt, schematic
core; design notes), and it stays open in signoff/pending.

![supply_step against the square's delay](plots/step_sweep.png)

## Calibration

After rst_n rises, inuso_cal sets cal = 1 and searches the code on
u = c + 16 from u = 10000 (c = 0). For each bit of u from u4 down:

1. The bit is set and the integrator is reset for one clock
   (mod_rst_n low), with the sum switch held open.
2. Two decisions are discarded.
3. 4096 decisions are counted, 2048 with swap = 0 and 2048 with swap = 1.
4. One more decision, q_next, gives the sign of the integrator's final
   state. The bit is cleared if 2·ones + q_next is above 4098.

In calibration mode the vin switches stay open. In phase 1 the half that swap
names samples vref and the other half ground, so the effective input is
V_REF/2 + V_os + trim(c), and the swap cancels the mismatch of the two
halves. From an emptied integrator a plain count of 4096 rounds, so it
could decide only at +0.15 mV (above 2048) or +0.44 mV (above 2049). The
half count decides at +0.29 mV, which leaves −0.20 to +0.29 mV at 0.5 mV
steps and −0.31 to +0.29 mV at 0.6 mV steps on the ideal loop (model,
325 offsets from −7 to +7 mV). After the fifth step inuso_cal sets cal = 0 and swap = 0,
holds the found code and raises done.

## Model

The model (model/loop.py) is the per-clock loop equation

    v[n+1] = p·v[n] + k·(V_eff[n] + e[n] − V_REF·q[n]),   q[n] = 1 when v[n] > 0

with V_eff = V_in + V_os + trim(c) + the normal-mode charge term in normal
mode, and V_REF·C_A/(C_A + C_B) + V_os + trim(c) + the calibration-mode
charge term in calibration mode. The model bench takes every parameter at
its corner from transistor runs: p from the amplifier's DC gain, k and the
charge terms from the loop's step pairs, V_os and the trim table from DC
points, and e[n] from kT/C of C_s plus the amplifier's .noise (white and
1/f). The noise is an estimate, and an upper one, since the .noise run
integrates the white part over the amplifier's unity-feedback bandwidth.
The reference SAR that cal_mc and the logic bench use runs on the same
equation.

The model bench judges the model twice against two transistor runs of
inuso_mod (extracted core) at each corner. The normal-mode run at V_in =
0.45 V counts 128 clocks (row model_match) at a 2 ns step and default
tolerances after three reset clocks and two discarded ones, then goes on
for an 8-clock window at reltol 3e-4 and chgtol 1e-15. The calibration-mode
run is short: the same reset, its window from clock 16, swap rising at the
window and falling after four of its clocks. The mean effective input,
V_REF·ones/n plus the integrator's drift over the window divided by k·n, is
read over each window; the model runs the same schedules without noise
(rows veff_error and cal_veff_error, ±0.1 mV). Both windows' setting agrees
with 0.1 ns and reltol 1e-4 throughout within 0.013 mV at every corner
(normal 0.003 to 0.013 mV, calibration 0.000 to 0.011 mV; make
model-window-setting on the short runs of both modes, extracted core,
doc/results/model_window_setting.txt).

## Results

From the whole `signoff run signoff/inuso.toml` in CI's clean-clone run at
7fe6953, recorded in doc/results/signoff_inuso.table.md. Mismatch rows give the worst of 40
fixed-seed samples at each corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Netlist | Bench |
|---|---|---|---|---|---|---|---|
| count_typ: ones in 128 clocks, V_in = 0.45 V, trim 0, quiet supply | 48 ± 2 at tt | 48 | | | | extracted | mod_quiet |
| count: the same with a 50 mV square on VDD, edges on the clk edges | 48 ± 2 | 48 | 48 | 48 | 48 | extracted | mod_ripple |
| veff: mean effective input less V_in over an 8-clock window after the counted clocks, with the square (tt: also quiet) (mV) | printed | +0.017 (quiet +0.139) | −0.181 | −0.029 | +0.141 | extracted | mod_ripple, mod_quiet |
| idd: supply current (µA) | ≤ 500 at tt | 195.9 | | | | extracted | mod_quiet |
| gain: amplifier DC gain (dB) | ≥ 62 | 80.7 | 77.5 | 78.2 | 81.2 | extracted | amp_gain |
| pm: phase margin, phase-2 load (°) | ≥ 55 | 73.7 | 66.7 | 87.0 | 87.9 | extracted | amp_loop |
| psrr: from VDD, worst of DC to 1 kHz (dB) | ≥ 50 | 93.1 | 68.5 | 93.1 | 96.9 | extracted | amp_psrr |
| settle: 0.3 V step to 0.1 %, worst of both directions (ns) | ≤ 80 | 27.8 | 32.8 | 34.4 | 28.0 | extracted | int_step |
| residual: offset after calibration, worst of 40 (mV) | ≤ 1.2 | 0.272 | 0.280 | 0.335 | 0.341 | model | cal_mc |
| residual, signed: range of 40 (mV) | printed | −0.272 to +0.254 | −0.178 to +0.280 | −0.335 to +0.261 | −0.341 to +0.210 | model | cal_mc |
| offset_before (stretch): worst \|offset\| of 40 at code 0 (mV) | printed | 2.54 | 2.50 | 2.47 | 2.73 | extracted | cal_mc |
| trim_sign: integrator's trim step, +15 against 0, least of 40 (mV a code) | ≥ +0.25 | +0.540 | +0.474 | +0.594 | +0.594 | extracted | cal_mc |
| trim step on the loop, greatest of 40 (mV a code) | printed; the Blocks table's 0.6 at 85 C | 0.556 | 0.491 | 0.608 | 0.611 | extracted | cal_mc |
| mode_diff: calibration less normal mode, range of 40 (mV) | within ±0.1 | +0.014 to +0.032 | +0.008 to +0.026 | +0.022 to +0.040 | +0.022 to +0.070 | extracted | cal_mc |
| charge_normal: normal-mode charge term, range of 40 (mV) | within ±0.5 | −0.027 to +0.170 | −0.081 to +0.102 | −0.076 to +0.103 | +0.019 to +0.260 | extracted | cal_mc |
| model_match: model count against the transistor count, 128 clocks at 0.45 V | ≤ 1 count | 0 | 0 | 0 | 0 | model against extracted | model |
| veff_error: model less transistors, mean effective input over an 8-clock settled window, normal mode at 0.45 V (mV) | within ±0.1 | −0.000 | −0.006 | −0.004 | +0.005 | model against extracted | model |
| source_10k: the source's share of the mean effective input through 10 kΩ less through 1 kΩ, V_in = 1.05 V (mV) | within ±0.1 | −0.017 | −0.030 | −0.036 | −0.038 | extracted | pin_source |
| cal_veff_error: the same in calibration mode (mV) | within ±0.1 | −0.007 | −0.003 | +0.001 | +0.002 | model against extracted | model |
| sndr (stretch): the linear model's SNR at −6 dBFS in an ideal 1 kHz band, its 1/f part unbounded below; noise an estimate (dB) | ≥ 78 | 85.0 | 86.6 | 84.0 | 83.2 | model | model |
| cal_clocks: rst_n's release to done, worst case | ≤ 25,000 | 20,503 (no corner) | | | | RTL around the model | cal_logic |
| cal_bench: failed checks of the logic bench, 26 cases | 0 | 0 (no corner) | | | | RTL around the model | cal_logic |
| cal_reset: unknown output bits after reset | 0 | 0 (no corner) | | | | RTL and its Yosys netlist | cal_reset |
| setup_slack, hold_slack (ns): routed logic, 5 % derate | ≥ 0 | 15.845 setup (ss_n40C_1v60), 0.116 hold (ff_n40C_1v95) | | | | routed logic | cal_flow |
| route_drc: routing and antenna violations | 0 | 0 | | | | routed logic | cal_flow |

Notes on these figures:

- The model bench compares the model with two transistor runs of
  inuso_mod at each corner (extracted core). The counts agree in normal
  mode (48 ones); the calibration-mode run is short and prints no count.
  The rows veff_error and cal_veff_error read the settled windows (see
  Model). The mean effective input of the 128 counted clocks, at the
  count's looser setting, differs from the model's by 0.006 to 0.12 mV; it
  judges nothing.
- cal_mc's residual applies the model's SAR to each sample's own trim table,
  capacitors and normal- and calibration-mode steps, all measured on the
  transistor loop with the extracted core after one settling clock
  (doc/results/cal_mc_setting.txt holds the check against a long accurate
  run of the same sample). The found codes span −5 to +5, and none
  saturates. The residual's mean is −0.06 to +0.06 mV at each corner.
- The trim step on the loop (+15 against 0 over 15 codes) reaches 0.610 mV
  at ff_hot and 0.608 mV at ss_hot, 2 % above the 0.6 mV at 85 C of the
  architecture's Blocks table (an open item in signoff/pending); the
  residual's budget uses 0.61 mV and the residual row holds with 0.84 mV to
  spare.
- The drawn core passes DRC in the kit's KLayout deck and in Magic, and LVS
  matches uniquely (`signoff run signoff/inuso_core.toml`). It covers
  6387 µm². Its placement test reads the GDS and checks the pair's and the
  mirror's rows against their patterns, the fingers beside the end dummies,
  the centroids and each trim bit's symmetry (make placement).
- At the crossing sf, −40 C, 1.62 V (signoff/inuso_cross.toml, extracted),
  amp_psrr reads 57.2 dB (≥ 50), the comparator makes no wrong decision and
  mod_quiet counts 112 at V_in = 1.05 V (its counted clocks at 2 ns:
  1.05 V sits on a count boundary, see the design notes).
- bias_copy (schematic of inuso_bias): a copy of vbn carries 0.962 of the
  bias current at a drain of 0.3 V and 1.023 at 1.2 V at tt (0.959 and
  1.024 at ss_cold); at 0.18 V, as low as the amplifier's tail node falls,
  0.905 at tt and 0.923 at ss_cold (doc/results/bias_copy.tt.txt).
- With the supply square moved onto the sampling instants (mod_ripple at tt,
  extracted, recorded on an earlier circuit), the count read 45 and 52
  against 48 ± 2. With the square on the clk edges, as the SoC makes it,
  the count is 48 at every corner.

## Plots

![trim table](plots/trim_table.png)

*trim_table at the four corners, extracted, run folder build/plots/trim_table.*
The input-referred offset of the amplifier in unity feedback rises
monotonically with the code, by 0.484 (ss_cold) to 0.588 mV (ss_hot) a code
with a worst DNL of 0.011 step. Its reach at −40 C is −7.76 to +7.24 mV.

![loop gain](plots/amp_loop_tt.png)

*amp_loop at tt, extracted, run folder build/plots/amp_loop.* The phase-2
loop crosses over at 42.4 MHz with 73.7° of phase margin and 22.0 dB of gain
margin. The reset loop (not drawn) has 68.1° at 55.9 MHz.

![integrator step](plots/int_step.png)

*int_step at tt and ss_hot, extracted, run folder build/plots/int_step.* vo
is shown against its value as p2 falls, with the 0.1 % band of the 0.3 V
step. The slowest case, the step up at ss_hot, enters the band for good after
34.4 ns (one reset clock and the state set by .ic, the bench's setting).

![residual and offset](plots/cal_mc.png)

*cal_mc, 40 samples at each corner, from the whole sign-off run (clean
clone, 694e122).* The offset before calibration (extracted) spans −2.47 to
+2.76 mV, and the residual after it (model) stays within ±0.362 mV.

![count against V_in](plots/count_curve_tt.png)

*The count against V_in at tt: the model (model/run.py on the model bench's
tt parameters, `make model-plots`) beside mod_quiet's transistor points
(trim 0, extracted core, 128 clocks, doc/results/count_curve.tt.txt, and
0.45 V from the sign-off run).* The model and the transistors agree at every
point; the count is 128·V_in/V_REF.

| V_in (V) | 0.15 | 0.3 | 0.45 | 0.6 | 0.75 | 0.9 | 1.05 |
|---|---|---|---|---|---|---|---|
| ones, transistors | 16 | 32 | 48 | 64 | 80 | 96 | 112 |
| ones, model | 16 | 32 | 48 | 64 | 80 | 96 | 112 |

![model spectrum](plots/model_spectrum_tt.png)

*The model's output spectrum at tt: a −6 dBFS sine at 205 Hz over 2^20
clocks, Hann window, `make model-plots` on the tt parameters of the whole
sign-off (39ad77b).* SNDR is 84.5 dB in the 1 kHz band.
The model is linear (finite gain, settling, offsets and noise, no
distortion term), so this figure is its SNR. The band is ideal, bins 3 to
1 kHz of the record with no decimation filter, and the 1/f term is the
.noise fit K/f down to the model's lowest corner of 1 Hz, with no chopping
or filter to bound it there.
The floor below 100 Hz is the amplifier's 1/f noise, the first-order
shaped quantisation noise rises above 1 kHz, and the noise is an estimate.

![inuso_core layout](plots/inuso_core_layout.png)

*inuso_core as drawn by layout/inuso_core.py (6387 µm²).* It holds the
cross-quad input pair, the cross-quad mirror (two rows, as the pair), the trim DAC's row of 40
pfets and C_c's 8 MIM units.

![inuso_cal layout](plots/inuso_cal_layout.png)

*inuso_cal routed on sky130_fd_sc_hd by `make cal-flow` (2372 µm² of
cells in a 69 × 68 µm core).* Setup slack 12.081 ns at ss_n40C_1v60, hold
slack 0.157 ns at ff_n40C_1v95, with the 5 % derate, and no routing or
antenna violation.
