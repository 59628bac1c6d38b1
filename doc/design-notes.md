# INUSO design notes

Each design failure met while building INUSO: what failed, its cause, and
the fix. Figures name their run (bench, corner, netlist). Runs before the
core was drawn are on the schematic (the blocks' SPICE netlists with
estimated wire loads). A figure of a state that no longer exists was
printed by that bench on the netlist of the time, and cannot be re-run from
the current sources.

## Blocks

**Trim reference drifted over corners** (inuso_trim; trim_table, all four
corners). A single narrow (0.42 µm) nfet copy of vbn set the unit current,
and its ratio to the 4/2 bias diode moved by about ±20 % over corners
(narrow-width effect), so the trim step did too. Fix: the reference is eight
4/2 nfets in series, the bias diode's own geometry, acting as one 4/16
copy; the step is now 0.45 (ss_cold) to 0.57 mV (ff_hot), 0.509 mV at tt.

**R_z too small: zero below the crossover** (inuso_amp; amp_loop). With
R_z a triode nfet of W = 2 µm, R_z·g_m6 reached 4.7 and put the zero below
the loop's crossover. Fix: W = 3.5 µm, R_z·g_m6 from 1.2 (ss_cold) to 3.1
(ff_hot); pm 74.4° at tt, ≥ 67° at every corner.

**PSRR 49 dB at ss_cold** (inuso_amp; amp_psrr, ss_cold). The stage-2
pfet of 50/0.5 needed less V_SG than the mirror, so x1 sat 28 mV below x2
and the pair, with only 0.19 V of V_DS at 1.62 V, lost its balance against
VDD. Fix: 62/0.5, the mirror's V_SG; x1 within 9 mV of x2 at tt, ss_cold
and ss_hot; psrr 63.7 dB at ss_cold, 97.1 dB at tt.

**σ(V_os) 1.1 mV** (inuso_amp; 24 mismatch seeds at tt, scratch runs of
amp_gain's DC point). The mirror (48/1, W·L = 48 µm²) left σ(V_os) at
1.1 mV, above the architecture's 1.0 mV. Fix: mirror 48/1.2; 0.99 mV on the
same 24 seeds. A larger mirror would slow the mirror pole.

**Bias kick before each sampling instant** (inuso_clkgen, inuso_amp;
int_step, tt). The clock generator's ramp sources were nfet copies of vbn
switched at their sources: each formed its channel at a clk edge and lost
it when its ramp snapped to ground, a few ns before p2 fell. The gate
charge this took from and gave back to the shared vbn line moved it by
about 2.3 mV; the amplifier's tail and stage-2 sinks followed, vo moved by
up to ±2.3 mV in the last 50 ns of phase 2, and settle read 93.7 ns
against 80 (with the bench's 0.1 ns time step). A first fix filtered vbn
inside the amplifier (a triode nfet into the sinks' gates): settle 22.9 ns,
but it patched one victim of a shared line and left the comparator and the
trim reference on the moving vbn; a filter in the clock generator's own vbn
input did not help (91.8 ns), since the gate charge still came from vbn.
Fix, at the cause: the ramp sources conduct all the time and are steered
into the ramp or to vdd, so no gate charge is switched on vbn; the
amplifier's filter was taken out again. vo stays within 0.21 mV over the
last 33 ns of phase 2 and settle is 23.0 ns at tt; at ff_hot settle is 20.1 ns
(50.7 with the amplifier's filter and the switched sources);
the clock generator draws 15.9 µA instead of 8.6 µA (clk_timing, tt), the
whole modulator 199.0 µA (mod_quiet, tt).

**The bias kick again, after the core's headroom change** (inuso_clkgen,
inuso_core; int_step, ff_hot, extracted core). With the mirror at 80/1.2
and M6 at 100/0.5, int_step read 91.85 ns at ff_hot against 80 (27.8 to
34.4 ns at the other corners): the step had settled by 30 ns, but 4 ns
before p2 fell vo dipped 0.33 mV and came back. A run with the supply's
1 Ω made 1 mΩ dipped the same; vbn stepped by +0.17 mV there. When a ramp
snaps to ground its steered source's drain jumps by about 0.5 V towards
vdd, and the source's C_gd puts some 0.4 fC on vbn. Fix: the two ramp
sources take their gates from a local vbnl, joined to vbn by a triode nfet
(W/L 0.42/8, gate at vdd) with four MIM units on vbnl; L = 20 left the
operating point unsolved at ss_cold and ss_hot. int_step: 27.8 ns tt,
32.8 ss_cold, 34.5 ss_hot, 28.3 ff_hot; clk_timing unchanged at every
corner (D 57.0, 74.0, 64.0, 49.2 ns).

**Reset switch open at power-up** (inuso_sw; int_step, ss_cold). The
reset switch was held closed for the whole of reset, so its boost capacitor
was charged only by an earlier off period. At power-up with rst_n low there
was none: at ss_cold the operating point held its gate at 1.13 V against
vo at 1.59 V and sum at 0.68 V, the switch stayed open through the three
clocks of reset, and vo started from the rail (the first step of int_step
was lost). Fix: the reset switch closes in phase 1 of each reset clock
(p1 AND NOT rst_n) and opens in phase 2, so its capacitor is recharged
every clock like the other boosted switches'; vo is 0.9005 V from the
first phase 2 on at ss_cold, and sw_ron's decode and R_on (1.37 kΩ at
ss_cold and 1.57 V) follow the new rule.

**Comparator SR stage with hysteresis** (inuso_comp; comp_margin). An SR
stage of unequal inverters held the previous decision against a small new
one. Fix: equal inverters and an SR latch of NAND3 gates; 0 resolve
errors at ±1 mV at every corner.

**Clock delay D near 80 ns at ss_cold** (inuso_clkgen; clk_timing,
ss_cold). The ramp's detector was slow to trip, and D reached the edge of
the 40 to 80 ns window. Fix: the buffered detector closes a finish nfet
that snaps the ramp to ground, and the ramp MIM is 9.0 × 9.0 µm; D = 44.5
to 73.5 ns over the corners, 56.6 ns at tt (with the switched ramp sources of
the time; 49.2 to 74.2 ns with the steered ones, clk_timing).

**Boost V_GS of 1.34 V** (inuso_sw; sw_ron). A small boost capacitor gave
the bootstrapped switches only 1.34 V of V_GS against the 125 fF plates
and the gates it drives. Fix: a 125 fF MIM boost capacitor and resized
devices; R_on ≤ 4.15 kΩ at ss_cold and 1.57 V.

**vref pfet at 4.46 kΩ** (inuso_sw; sw_ron, ss_cold 1.57 V). The vref
switch's pfet, its well on vdd, had body effect against a 1.2 V source.
Fix: its well on vref and W = 6 µm.

**vcm pulled at boost turn-on** (inuso_sw; sw_ron). At turn-on the boost
capacitor's bottom plate, joined to its reference pin (vcm, vin or vo),
took its charge from that pin as a fast step through the pin's source
impedance (1 kΩ for vcm). Fix: the device that joins them (XMBS) is weak
(0.42/1, some 10 kΩ), so the pin sees a slow 10 µA step, and the bottom
plate is grounded again only a slow chain after the switch has turned off.

**Comparator preamp out of headroom at sf, −40 C, 1.62 V** (inuso_comp;
comp_margin, sf_cold of bench/crossings.toml). comp_margin printed 4
resolve and 4 decision errors there, and every −1 mV clock read 1. In this
kit's sf models the pfet's |V_T| is 37 mV above typical, and the preamp's
1/1 pfet diode loads needed V_SG = 1.43 V at 5 µA. pa and pb sat at
0.195 V over a tail node at 0.161 V, so the pair had 34 mV of V_DS and the
preamp's gain was 0.5 (3.4 at tt, where pa sits at 0.50 V). Fix: 4/1 diode
loads with a 2/1 cross-coupled pair beside them. pa now sits at 0.35 V at
that corner, the gain is 4.8 (sf_cold) to 5.8 (ff_hot) in a DC run of the
preamp, comp_margin is clean at the four locked corners and at sf and fs
at −40 C and 85 C, and the comparator draws 9.1 to 10.3 µA.

The modulator at V_in = 1.05 V (mod_quiet, sf_cold) counted 110 before the
fix and 112 after. Its wrong decisions (q = 0 with vo up to 690 mV above
vcm) came from the solver, not from the comparator: with mod_quiet's 2 ns
maximum step, the output flip-flop's master flipped within one 0.65 ns step
across the ringing p1 edge. With a 0.5 ns maximum step, the circuit before
the fix counts 112 as well, and a trial netlist with a buffered flip-flop
printed 106 with the 2 ns step but 112 with 0.5 ns. So at that corner the
count checks the comparator only with a finer step, and comp_margin (50 ps)
is the check that we keep.

**PSRR 48.4 dB at sf, −40 C, 1.62 V** (inuso_amp in inuso_core;
amp_psrr, signoff/inuso_cross.toml, extracted core). At that crossing the
slow nfet pair needs V_GS = 0.685 V, so the tail sits at 0.215 V, while the
mirror's 48/1.2 pfets took V_SG = 1.27 V at −40 C: x1 sat at 0.346 V, the
pair had only 0.13 V of V_DS, and x1 sat 8 mV below x2, so M6's V_SG no
longer matched the mirror's. PSRR fell to 48.4 dB against 50 (the gain was
still 68.3 dB). Fix: the mirror at 80/1.2 (V_SG about 1.24 V there, x1 and
x2 near 0.38 V, 0.16 V of V_DS for the pair) and M6 at 100/0.5, which keeps
its V_SG equal to the mirror's; with 96/0.5 x1 sat 10 mV low and PSRR read
54 dB. The crossing now reads 57.2 dB; the mirror's larger area also takes
the code-0 offset of 24 seeds at tt from 0.81 to 0.78 mV (scratch runs, not
committed).

**Trim step above 0.6 mV at 85 C: not fixed** (inuso_trim in inuso_core;
cal_mc, ss_hot and ff_hot, extracted core). Judged on the loop (+15 against
0 on the transistor integrator, each of 40 samples) the step reaches
0.608 mV at ss_hot and 0.611 mV at ff_hot, where trim_table's DC step reads
0.588 and 0.587 mV; the Blocks table allows 0.6 mV at 85 C. The step is the
unit current over the pair's g_m, and g_m falls with temperature faster
than the unit current. A smaller unit would cut the reach at −40 C, which
is −7.76 to +7.24 mV at ss_cold against the 6.5 mV needed; no attempt made
yet, listed in signoff/pending. The residual (worst 0.352 mV) holds.

**Supply square on the sampling instants** (mod_ripple, make ripple-sweep,
tt and ss_hot, extracted core). With the square's edges on the clk edges the
count is 48 at every corner. Delayed by 50 ns or 150 ns, the edges land 2 ns
before p2 or p1 falls (52 ns after the clk edges at tt), and the count reads
45 and 52; at ss_hot, where the phases are later, 47 to 50. The clock delay D
keeps the sampling instants away from the clk edges, where the architecture
puts the SoC's steps; it cannot keep them away from a step at any phase. Not
fixed: listed in signoff/pending.

**Calibration mode 0.15 mV above normal mode** (inuso_sw; steady step
pairs of the loop at tt, 0.1 ns steps, reltol 1e-4, extracted core, in
scratch decks on cal_steps' loop that are not committed). When rp
opens at the end of phase 1, the vcm switch's channel charge splits between
vcm and rp by the impedance behind each side. Behind rp, through C_s, the
left plates reached a stiff node only through the vin switches and the
user's 1 kΩ source in normal mode, but through the vref and ground switches
in calibration mode. So rp kept −0.922 fC in normal mode and −0.960 fC in
calibration mode (read from rp, la and lb after rp opened), 0.15 mV at the
input. A 100 Ω vin source moved normal mode by 0.11 mV, which confirmed the
cause. Two other fixes were tried first:
- Slower gate falls on both the vcm and sum switches (the bootstrap's
  pull-down 0.42/2): the right plates then opened after p1d, 1.5 ns later,
  so the left-plate switches' charge was sampled, and the difference grew to
  0.58 mV.
- The same at 0.42/1: the gate stopped near 0.7 to 0.9 V in the fight with
  the bootstrap's top-plate switch, which is no clean turn-off.
Fix: 1 pF (8 MIM units) from the vin pin to vss inside inuso_sw, so that the
vin node is stiff at the 0.3 ns edge in both modes. rp's charge now differs
by 0.007 fC, and the mode difference reads 0.023 (tt), 0.011 (ss_cold),
0.036 (ss_hot) and 0.043 mV (ff_hot) in the same steady pairs, against
0.156 mV (tt) and 0.091 mV (ss_hot) without the capacitor. cal_mc's row
mode_diff reads −0.089 to +0.080 mV over its 160 samples (whole sign-off
with the reset latch). The
difference no longer depends on the vin source either: 0.141 mV with 100 Ω
and 1 kΩ alike, in a run that still carried the start-up drift below. The
twin cancellation on rp is untouched, since the vcm and sum switches are
unchanged.

**vbn settled over 10 clocks** (inuso_bias; loop transient at ss_hot). The
bias filter's triode nfet (0.42/4, gate at vdd) has only vdd − vbn of V_GS.
It read 134 kΩ at tt and 770 kΩ at ss_cold, against the 40 kΩ that its
comment claimed, and with the 2 pF of mirror gates on vbn the line had a
0.6 µs time constant. Each kick at start-up then took some 10 clocks to
settle, and step pairs drifted by 0.1 mV over the first 12 clocks. Fix:
2/0.5, which reads 4 kΩ at tt and 56 kΩ at ss_cold; vbn is within 0.05 mV
of its final value from clock 5 on at ss_hot.

**The twins' drivers differed** (inuso_sw; design review R24). The sum
switch's bootstrap driver took its input from a local NOR and inverter, the
vcm switch's straight off the p1b bus. Once drawn, a slower bus edge would
change one twin's gate edge alone and leave the same charge on rp in both
modes, which mode_diff cannot see and charge_normal can. Fix: the vcm
switch's driver takes avcm and avcmb from a NOR (its second input held low)
and an inverter identical to the sum switch's, so both gates see the same
edges from their own local gates.

**The input pin through 30 kΩ: not fixed** (inuso_sw; mod_veff, tt,
V_in 0.6 V, schematic switch network, extracted core). Through 30 kΩ the
mean effective input reads 1.15 mV below its value through 1 kΩ. When the
vin switches close on p1d the pin gives up about 13 fC at 0.6 V and 18 fC
at 1.05 V (tt, scratch deck of the switch network through 1 kΩ), mostly
the bootstrap's lift of its gate node and bottom
plate, less the charge that the DAC switches left on the left plates. It
recovers through R_s × 1.25 pF (37.5 ns) in the 93.5 ns before p1 falls, so
±0.1 mV needs the net charge within about ±1.5 fC. At 85 C the driver also
leaks about 5 nA from vin through phase 1 (−0.15 mV through 30 kΩ at ff_hot
and 1.05 V). Three attempts missed (doc/attempts/input-pin-30k.md): one
unit of decoupling (−0.150 mV at ff_hot and 1.05 V, and mode_diff up to
+0.098 mV there), the driver's charge from a reservoir (+0.39 mV: the
switches' own charge then pushes the pin up), and a reservoir with a
bootstrapped dummy pair on 4 units (+0.114 mV at tt and 1.05 V). inuso_sw
is unchanged.

**The supply square at the sampling instants** (inuso_amp; supply_step,
tt, extracted core). With the 50 mV square's edges 48 ns after the clk
edges, next to the instant where p2 falls, the mean effective input moved
by -17.8 mV (supply_step, decisions 8 to 15; -19.1 mV over 128 clocks from
mod_veff), and by -25.2 mV at 47 ns. The split (supply_split, doc/results/supply_step_split.txt) put
the whole error in the core (-23.1 mV with the core alone on the square,
+0.14 mV with every other block on it), carried by sum's deviation where p2
falls; vcm's pin adds about 3 mV through the pair's gate, and the clock
generator's timing and its vbn filter add under 0.2 mV. Cause: C_c ties vo
to x1, and the stage-2 pfet's V_SG ties x1 to vdd once the local loop of
M6 and C_c settles, so vo follows the edge within 1 ns and sum follows vo
through C_i. Moving C_c onto the split point of a split-length input device
(current-buffer compensation) cut the figure to -2.4 mV at 47 ns and
-4.65 mV at 48 ns on the schematic core, short of the 2 mV target; the attempts are recorded in
doc/attempts/supply-step.md, and the amplifier is unchanged. make step-sweep
puts the drawn design's worst at -25.2 and +27.0 mV at tt and -26.4 and
+25.0 mV at ss_hot, within a few ns before each sampling instant.

## Benches

**pin_source lost the loop at 5 ns steps** (pin_source, ss_cold, V_in =
0.15 V, 10 kΩ, loose tolerances). Both copies read a mean effective input
about 0.7 V high. One solver step of 3.6 ns across p2's fall flipped q in
both copies while p2d was still high, so the decode grounded the left plates
with the sum switch still closed and the integrator ran to the rail. The
same deck at 4e5beb3 failed the same way, and the 0.1 ns accurate run of the
same case read −0.021 mV. Fix: pin_source runs with 2 ns steps (−0.010 mV
there, 32 CPU-s a run), and make long-setting checks it at V_in = 0.15 and
1.05 V at the four corners. mod_quiet and mod_ripple keep 5 ns for their
counted clocks, which long-setting checks at their own V_in. The model
deck's 5 ns failure at ss_cold (Model, below) has the same signature; its
own run was not read for the q edge. The tight tolerances do not remove it
at 5 ns: in make source-sweep (mod_veff, 5 ns, reltol 3e-4, chgtol 1e-15)
the run at ss_hot, V_in = 0.6 V, 1 kΩ took one step of +0.29 V (k·V_REF) in
place of −0.15 V in clock 94 of 128, with q falling at the end of phase 2
and rising again while p1 was high, when the flip-flop's slave is closed,
and read +9.22 mV. The same run at 2 ns read +0.084 mV with every step
right. A check of each clock's step against k(V_in − V_REF·q) over all 48
runs of the sweep found no other step off by more than 0.1 V (through
100 kΩ the steps after each rare q are off by 22 to 32 mV, the pin's own
recovery). The sweep's ss_hot, 0.6 V figures come
from the four sources rerun at 2 ns (datasheet).

**The integrator starts at a rail** (cal_steps, cal_mc; ss_hot). At the
operating point the reset switch is open (its boost capacitor is not charged
yet), so the amplifier sits at a rail with x1 near 0 V. When the first reset
clock closes the loop, x1 and x2 jump by 0.5 V and kick the trim reference
vbpt by 63 mV through the units' capacitances. vbpt then settles with about
0.5 µs, and the trim steps move with it. Fix for the benches: `.ic` puts vo
and sum at vcm for the operating point, and the trim reference starts within
2 mV of its final value. On the chip this is a few µs of settling at power-up,
inside the first SAR step's 4100 clocks.

**Step pairs after reset** (cal_steps, tt). The first step after reset starts
from vo = vcm, the later ones swing between 1.05 and 1.2 V. With the
amplifier's finite gain the first step reads 0.1 mV low, and cal_steps, which
measured each segment from its reset, carried it into every figure. Fix: the
figures come from whole step pairs that begin and end at the same vo, after
two clocks of settling.

**ngspice -b ran each analysis twice** (mod_quiet, tt). A deck with both a
dot analysis and a .control `run` ran the transient once for the control
block and again at its end; the second run's `.meas ... param` lines failed
and voided the run, and the run took 12.4 min. Fix: every such deck ends
its control block with `quit`.

**Default tolerances too coarse for sub-mV charge** (cal_steps, tt). With
ngspice's default reltol (1e-3) and chgtol (1e-14 C, 40 mV on C_s) each
V_eff of cal_steps moved by about 0.15 mV, and with a 1 ns maximum step the
normal-versus-calibration difference printed 0.11 mV where it was 0.44 mV
(60-clock cal_steps at tt on the circuit of the time; 0.46 mV in a 24-clock
run).
Fix: cal_steps runs with a 0.1 ns maximum step, reltol 1e-4 and chgtol
1e-16 C; Gear integration and a 0.05 ns step agree with it within 0.01 mV
on the difference (24-clock runs at tt).

**cal_mc over its CPU budget** (cal_mc, tt, one sample, extracted core).
The first cal_mc transient ran ten clocks (reset, the two step pairs, and
+15 and −16 with a discarded clock before each) and took 50 CPU-s alone and
90 CPU-s with eight runs side by side on the 8 threads, so 160 runs would take about
31 min of the machine. Its points crowd the phase edges (about 630 a clock,
most within 10 ns of p1 and p2), so the lever is the tolerance or the clocks.
Looser settings moved the figures: reltol 1e-3 from the first read, 25 CPU-s
but −0.18 mV on the normal-mode figure; trtol 20, −0.18 mV; chgtol 1e-14,
+0.06 mV; tmax 10 ns, −0.09 mV; Gear at reltol 1e-3, within 0.012 mV but
60 CPU-s. Dropping the comparator (q is the bench's) saved nothing. Fix:
the −16 step goes (two clocks), since the table's two halves scale alike
(the transient's step over the table's, +15 against −16, within 0.12 % in the
mean at each corner over the ten-clock run's 128 samples); trim_sign takes
+15 against code 0. The setting check still agrees within 0.014 mV at all
four corners (make cal-mc-setting). The seven-clock transient takes 45 CPU-s
alone, but only 12 % less than before, since the reset clock and the edges
of the remaining clocks stay; in the whole sign-off run, eight at once, a run
took 83 to 91 CPU-s in the mean at each corner, and cal_mc's 160 runs about
230 CPU-min, which sets CI's time.

**cal_mc's pairs read before the loop had settled** (cal_mc; R19). The
seven-clock transient read its first step pair in the two clocks after
reset, where the bias line and the trim reference still move. A long run at
the accurate setting (make cal-mc-setting, nominal models, extracted core)
shows the first pair after reset 0.05 mV above the settled value at ss_cold
(+0.003 against −0.045 to −0.046 mV from clock 3 to clock 21), and settled
from clock 3 on at every corner. Fix: two settling clocks (q = 1, 0) before
the measured pairs, nine clocks a run.

**Loose settling clocks moved the first pair** (cal_mc, ff_hot, mismatch
samples 1 and 2, extracted core). With the reset and settling clocks at
reltol 2e-3 and chgtol 1e-13 and the measured clocks at 3e-4 and 1e-15, the
normal-mode figure read 0.049 and 0.061 mV below the reference (0.1 ns,
reltol 1e-4, 20 settling clocks), against the 0.03 mV that the setting must
hold; the nominal models agreed within 0.017 mV, so a check on them alone
passed it. Four settling clocks at the loose setting read 0.068 and
0.063 mV low, and reltol 1e-3 with chgtol 1e-14 0.034 and 0.029 mV low: the
error of the loose span stays in the slow nodes. Fix: reltol 3e-4 and
chgtol 1e-15 from the start; then 0.007 and 0.001 mV, the +15 step within
0.027 mV, at 30 CPU-s a run alone against 22 (scratch runs on the two
samples' decks, not committed; the recorded check is make cal-mc-setting).

**One settling clock is enough** (cal_mc; R19, the CPU budget). The
accurate run's pairs show why the first pair after reset read 0.05 mV off
at ss_cold: each vo step kicks the bias line through the second stage's
sink (about 1 mV at ss_cold, recovering over a clock), so a pair reads its
settled value only after a step of the other sign. With q = 0 in one
settling clock, the first pair (clocks 2 and 3) reads within 0.008 mV of
the accurate run's later pairs at every corner (make cal-mc-setting).
Fix: one settling clock, q = 1 in even clocks, the reset clock at looser
tolerances: eight clocks after reset instead of nine. In CI's clean clone
at 694e122 a run cost 27.3 CPU-s in the mean against 24.7 at df817ed on the
same machine; the two-settling-clock schedule at e4d8d32 had cost 1.60
times df817ed's on an earlier machine. The rows moved within the setting's
check: mode_diff's greatest at ff_hot from +0.063 to +0.078 mV (sample 29,
+0.015 mV), the worst residual from 0.352 to 0.362 mV (the sign-off table
recorded at 39ad77b and the one at 694e122).

**The +15 step depends on the clock before it** (cal_mc, tt, scratch runs).
With the jump clock at q = 0 and the +15 step at q = 1, the step read
about 0.07 mV off the same step after a q = 1 jump clock: the step before
it has the other sign, and with it the bias line's kick. Fix: the
schedule keeps the jump clock at q = 1 and the +15 step at q = 0, as the
nine-clock run had them; hence q = 1 in even clocks after one settling
clock.

**Reset clock at reltol 1e-3 moved ff_hot's +15 step** (cal_mc, make
cal-mc-setting, ff_hot nominal). With the reset clock at reltol 1e-3 and
chgtol 1e-14, the +15 step read 0.042 mV below the reference, over the
0.03 mV that the setting must hold; every other corner and sample held
within 0.024 mV. Tight tolerances (3e-4, 1e-15) from the start read the
same 0.042 mV, reltol 1e-3 with chgtol 1e-15 0.020, 0.029 and 0.022 mV on
ff_hot nominal and samples 1 and 2, and reltol 3e-4 with chgtol 1e-14
0.014, 0.011 and 0.020 mV (scratch runs of the check's decks). At a 5 ns
step the setting's error at ff_hot is 0.01 to 0.04 mV and moves with
small changes of the setting, not in the order of the tolerances. Fix:
the reset clock at reltol 3e-4 and chgtol 1e-14, held at every corner by
the recorded check.

**The trim-gap check's clean copy read as unprinted** (cal_mc, tt,
schematic, seed 5). Once the settled pairs centred calibration, the clean
copy's two samples read residuals of 0.012 and 0.014 mV, and signoff took
figures that far below the 1.2 mV limit for ones printed without their
prefix: "not measured", so the planted fault's own check failed on the clean
copy. Fix: cal_mc's [[bench]] lists residual_mv as printed in mV
(as_printed). With the fault planted the same check reads 1.497 mV on
sample 50002 and misses the row.

**amp_gain caught the mirror fault by a failed measure** (amp_gain,
ff_hot, extracted core, signoff/faults/mirror_diode_x1.patch). With the
mirror's diode on x1 the gain falls to −19.3 dB at ff_hot, and the unity-gain
measure then found no crossing: the run failed on a measure, not on the gain
limit. Fix: ugb_mhz is measured and printed only where gain_db is above
0 dB, so the fault is caught by the gain row itself (5.3 dB at tt, 34.8 at
ss_cold; the fault run of signoff/inuso_core.toml in CI at 0d441e4).

**{param} in .control** (several decks). ngspice does not substitute
`{...}` expressions inside .control; the values are taken through
`.meas`/`.param` lines instead.

**Three reset clocks in int_step** (int_step, every corner, extracted
core; the CPU budget). The bench reset the integrator for three clocks
before its step up and for two between the steps, seven clocks at 0.1 ns.
The reset clocks only let the amplifier come off its rail and the trim
reference recover; with the operating point at vo = sum = vcm (.ic, as
cal_mc has it) one reset clock does, and one clock between the steps:
four clocks and 80 ns. The settling time agrees with 0.02 ns, reltol 1e-4
and chgtol 1e-16 within 0.55 ns at every corner (make long-setting:
27.75, 32.75, 34.39 and 27.93 ns at tt, ss_cold, ss_hot and ff_hot); the
seven-clock bench read 27.8, 32.8, 34.5 and 28.3 ns.

**The counted clocks' mean effective input needs tight tolerances**
(mod_quiet, mod_ripple; the CPU budget). The mean over the 128 counted
clocks carries each clock's integration error in the integrator's end
state: against all 136 clocks at 0.1 ns and reltol 1e-4 (make
long-setting), 5 ns at reltol 1e-3 read it 0.155 mV low in mod_quiet at
tt and 0.254 and 0.124 mV low in mod_ripple at ff_hot and tt, with the
count equal everywhere. Scratch runs of mod_quiet at tt (its deck, one
thread each, not committed) against the accurate 0.154 mV: 2 ns at reltol
1e-3 (the earlier setting) −0.094 mV off at 199 CPU-s; 5 ns at chgtol
1e-15 −0.143; reltol 3e-4 +0.091 at 392 CPU-s; reltol 5e-4 and chgtol
1e-15 with KLU +0.016 at 385; reltol 3e-4 and chgtol 1e-15 +0.008 at 567
(498 with KLU, 488 at 10 ns). Fix: as in the model bench (R25), the
counted clocks run at 5 ns and reltol 1e-3 for the count, and veff_mv is
read over an 8-clock window after them at reltol 3e-4 and chgtol 1e-15;
KLU for both (100 against 124 CPU-s at the loose setting). An earlier 5 ns
step lost the integrator at ss_cold in the model deck (above); mod_ripple
at 5 ns counts 48 at ss_cold as the accurate run does.

**The crossing's count sits on a boundary** (mod_quiet, sf_cold, V_in =
1.05 V, extracted core; the CPU budget). make long-setting with the 5 ns
count failed there: 111 ones against the accurate run's 112. 1.05 V is 7/8
of V_REF, so the count moves with the integrator's state at the ends of
the counted span: 112 at 2 ns, 113 at 3 ns, 111 at 5 ns (signoff sim of the
crossing's mod_quiet, one run each), while the window's mean effective
input read −0.009, −0.010 and −0.013 mV against the accurate −0.024 mV.
Fix: the crossing keeps the 2 ns count that it had before (count_tmax in
signoff/inuso_cross.toml), whose count equals the accurate run's; that
equality is where the boundary fell, not margin. The row's 110 to 114
holds at every step tried.

**Queued runs counted as running** (.ci/run, make long-setting). signoff
writes every run's run.log.cmd when it lays the runs out, so the seconds
from it to run.log's last write include the wait in the queue: a 5 ns
mod_quiet run queued behind its accurate run read 2692 s for 128 s of
work. Fix: both count from run.log's birth, when ngspice starts; a file
system without birth times shows the figure as unknown. The by-bench
deck figures of earlier CI runs include such waits; their totals (from
the shell's `times`) do not.

**Two points at one printed time** (scripts/measure.py; mod_quiet, tt, a
scratch run at reltol 5e-4). At a breakpoint ngspice wrote two points less
than 1e-13 s apart, which wrdata prints at one time, and read_table refused
the table as not rising. Fix: the later point of a repeated time stands;
a time that falls still fails.

**Reset released on the rising clk edge** (int_step, tt). Released there,
as the calibration logic does, the sum switch closed inside the first phase
2 and the first step was partial. Fix for the bench: int_step releases
rst_n in the middle of phase 1 so that every measured phase 2 is whole.

**q changed inside p2d** (int_step, tt). The bench changed q during a
phase 2, a bench bug; q now changes in phase 1, 110 ns into the clock, as
the comparator's flip-flop does.

**Settling read across p2's falling edge** (int_step, tt; scripts/measure.py).
With a 0.5 ns maximum time step the solver crossed p2's 0.3 ns falling edge
in one step, and its trapezoidal ringing put a 3 mV kick into vo; the
measurement took vo at p2's 50 % crossing, inside that kick, and printed
settle 94 ns. Fix: int_step and cal_steps step at most 0.1 ns; measure.py
takes the held value as p2 starts to fall (90 % of vdd) and refuses a
table that has no point inside p2's falling edge.

## Layout

The core (inuso_core) is drawn by layout/inuso_core.py; the figures below are
from `signoff run signoff/inuso_core.toml` on its extraction.

**Poly contacts too near the trim units' p-diffusion** (inuso_core; drc,
Magic). The trim units' gate band is contacted in two columns beside the end
dummies, first drawn 0.19 µm from the diffusion, which the kit's KLayout deck
accepts (licon.14). Magic's full rules ask for 0.235 µm from p-diffusion
(licon.9 + psdm.5a) and reported 84 markers along them. Fix: the columns sit
0.235 µm from the row, and the band is 0.05 µm longer at each end.

**Top plates counted as wiring** (inuso_core; pex). With a met4 plate over
each whole MIM unit, Magic counted met4 over the met3 bottom-plate sheet at
84 aF/µm², although the capm between them is the top plate itself, and read
58.5 fF from out to cz, 5.9 % on top of C_c. Fix: each unit's via3 array
sits under a 2.6 µm met4 pad in its centre, and 1 µm met4 straps join the
pads; 21.5 fF is left, and the core's wiring fell from 578 to 540 fF.

**Trim dummies on vbpt** (inuso_core; lvs). The 40 trim units share one
gate band on vbpt, so an end dummy on that band cannot have its gate on vdd,
and one with its source and drain on vdd would be a device that LVS must
match. The first dummies had source, drain and gate on vbpt, carried no
current, and LVS dropped them; they were replaced (see the end dummies
below).

**End dummies gathered a whole diffusion's area** (inuso_core; pex). The
pair's and the mirror's end dummies had both sides on one net (tail, vdd),
and Magic gave such a device that net's whole diffusion area on top of the
fingers' own shares: the extracted tail carried 49.3 µm² of source area for
27.3 µm² drawn. Fix: each end dummy has its two sides on different nets
(the pair's: gate and outer side on vss, inner side on the tail; the
mirror's: gate and inner side on vdd, outer side on vss; the trim row's:
drains on vss, each carrying about one unit's current), and both views hold
them as devices. The extracted tail now carries 20.3 µm², x1 20.3 and x2
19.2 µm².

**x1 and x2 not mirror images** (inuso_core; pex). x1 coupled 6.44 fF to
the tail and 2.30 fF to vbpt, x2 5.18 fF and 0.14 fF: the tracks ran in the
same order in every channel and x1 alone passed the trim row's vbpt band.
Fix: the mirror is a cross-quad of two rows like the pair; x1 and x2 run
side by side between two vss shields in the upper channel and in opposite
orders in the pair's channels, with risers at equal distances from the
centre, away from the vbpt band. Extracted: x1 4.74 fF to the tail and
0.09 fF to vbpt, x2 4.76 and 0.07 fF.

**No check saw the placement** (inuso_core; R22, R26). DRC, LVS and every
row pass a pair whose bottom row is drawn AABBBBAA like its top, and a first
centroid-only test passed that slip too, since both centroids still
coincide. Fix: layout/check_placement.py reads the GDS, extracts every
finger with its gate and side nets, and checks each matched row's order
against its pattern, the fingers beside the end dummies of each device, the
pair's and the mirror's centroids, and each trim bit's places about the
row's centre (bit 0 with the fixed unit). tests/test_placement.py draws
copies with the slip planted (tests/cases/) and expects it caught.

**Input pair gate lines** (inuso_core; matching). The cross-quad's rows
(AABBBBAA over BBAAAABB, finger by finger, a tied dummy at each end) face one
channel that holds the inp and inn tracks. A finger of one row lies over a
finger of the other device in the other row, so their gate lines would meet
in the channel: the upper row's gate contacts sit 0.25 µm left of each
finger's centre and the lower row's 0.25 µm right, and the lines pass side
by side. x1 and x2 leave both rows' drain tracks on met3 risers 8 µm left
and right of the pair's centre, so their paths to the mirror are mirror
images.

**Bias block in the core's configuration** (signoff/inuso_core.toml;
amp_gain). Listed as a cell with no layout, inuso_bias made the gain row
fail as met on the schematic only; given as a [spice] include, it was
defined twice and ngspice ignored one copy. It is left out: amp_gain
includes spice/inuso_bias.spice itself, and signoff keeps that include
beside the extracted core.

**Which core the sign-off simulates** (signoff/inuso.toml; mod_quiet, tt).
The decks include spice/inuso_mod.spice, which includes the schematic
inuso_core.spice. In the whole sign-off run's folder for mod_quiet at tt,
cells.spice opens with "inuso_core, extracted by Magic" and holds the
extracted subcircuit (126 devices with the tied dummies, 178 capacitors),
and run.sp holds no `.subckt inuso_core` of its own: signoff dropped the
schematic copy, and inuso_mod's XCORE takes the extracted one. inuso_amp
and inuso_trim are still defined in run.sp, but nothing instantiates them.

## Model

The model (model/loop.py, model/run.py) is the per-clock loop equation with
the leak p from the amplifier's DC gain, k from the loop's step pairs, the
trim table, C_sa and C_sb, the normal- and calibration-mode charge terms,
kT/C of C_s and the amplifier's noise. The model bench
(scripts/model_bench.py) takes every parameter at its corner from cal_mc's
trim table and step pairs without mismatch and from a .noise run of the
amplifier, writes them to model_parameters.json in its run folder, reads
them back through the model's own checks, and compares the model with two
transistor runs of inuso_mod (normal mode at V_in = 0.45 V, and calibration
mode with swap raised after 64 counted decisions), each 128 counted clocks.

**The model deck ran mod_quiet's transient** (model, tt). bench/mod_bench.inc
held mod_quiet's `.tran 1n {136/fclk} 0 2n`, and ngspice kept it over the
model deck's own 5 ns line, so the first model runs integrated at 2 ns.
Fix: the `.tran` line moved into mod_quiet.sp and mod_ripple.sp.

**idd_ua failed in the model deck** (model, tt). The deck saved only the
nodes that it reads, so mod_bench.inc's idd measure found no i(vsup) and
printed "failed", which the bench treats as a failed run. Fix: the deck
saves i(vsup) too.

**Cost over the plan** (model, tt, extracted core). Both transient runs at
mod_quiet's 2 ns setting took 1870 CPU-s together with the parameter runs,
where the architecture gives the model bench 8 CPU-min a corner. A point of
the transient costs about 20 ms (about 700 BSIM4 devices with the extracted
core), and a clock needs 60 to 160 points at the phase edges whatever the
maximum step. The two modes run side by side in two ngspice processes, so
that no single run comes near the limit of 20 min. The budget is not met:
in the whole sign-off (eight runs at once) the bench took 1115 to 1248
CPU-s a corner, 77 CPU-min in all, and CI grew to 49.7 min on the slower
machine of the time; on the present one, with the settled window added,
386 to 427 CPU-s a corner and CI 20.0 min (clean clone, 39ad77b).

**A 5 ns step lost the integrator at ss_cold** (model, ss_cold, extracted
core). Over 16 clocks at tt a 5 ns maximum step read the integrator's state
within 0.07 mV of a run at 0.1 ns and reltol 1e-4, at 70 % of the CPU time
of 2 ns. At ss_cold the same setting took vo up by 170 mV on a decision of
q = 1 and then to the rail (all ones), with and without the reset latch,
while the 2 ns step ran correctly (12-clock runs of the model deck). Fix:
the model deck keeps the 2 ns step (mod_quiet's then), whose count held at every
corner in mod_ripple. Tried again with KLU and the settled window (signoff
sim of the model bench at the four corners, a scratch copy, not
committed): ss_cold again counted 128 ones (veff_error −286 mV) while the
other corners counted 48, so the model deck stays at 2 ns although
mod_ripple's deck counts 48 at ss_cold at 5 ns; the cause of the
difference between the two decks is not found. pin_source later failed the
same way at 5 ns (Benches, above), where a step across p2's fall flipped q.

**The model rows could not see 0.1 mV** (model, every corner, extracted
core; R21, R25). model_match compares counts of 128, 9.4 mV a count, and
the mean effective input of the 128-clock runs, at mod_quiet's 2 ns step and
default tolerances, read the model 0.20 mV off the transistors at ff_hot in
normal mode and 0.24 mV in calibration mode: that setting alone moves V_eff
by about 0.15 mV. Fix: each transistor run goes on for an 8-clock window
after the counted clocks (swap falls in its middle in calibration mode) at
cal_mc's tight tolerances (reltol 3e-4, chgtol 1e-15), and the model runs
the same schedule without noise; the rows veff_error and cal_veff_error
compare the two windows' mean effective inputs. make model-window-setting
holds the window against 0.1 ns and reltol 1e-4 throughout (short runs,
window from clock 16, KLU): 0.003 to 0.013 mV (normal) and 0.000 to
0.011 mV (calibration) over the four corners. The 128-clock run keeps the
count.

**The calibration mode's long run fed one row** (model, every corner,
extracted core; R25, the CPU budget). The 134 clocks of the calibration
mode's transistor run fed only cal_veff_error, whose window is the settled
part; its count judges nothing. Fix: calibration mode runs 16 clocks (the
window from clock 16, 13 clocks after reset, swap rising at the window and
falling after four of its clocks), the run that make model-window-setting
holds against 0.1 ns and reltol 1e-4; normal mode keeps its 128 counted
clocks. cal_veff_transistor moved by −0.001 to −0.002 mV at tt, ss_hot and
ff_hot, and by +0.031 mV at ss_cold, from −0.063 to −0.032 mV, beyond the
0.02 mV that the change was to hold. The long run was the one off: at
ss_cold its window read −0.067 mV at the bench's setting and −0.035 mV with
all 142 clocks at 0.1 ns and reltol 1e-4 (one scratch run of the model
deck, 2330 CPU-s, not committed), the same as the accurate short run
(−0.035 mV, make model-window-setting): the 2 ns, reltol 1e-3 span before
the window left 0.031 mV in it. veff_error moved by at most 0.007 mV
(cal_mc's new setting changes the model's parameters). Figures: signoff
sim of the model bench at the four corners (extracted core), against the
clean-clone CI at e4d8d32.

**One clock without a step in a model run** (model, ff_hot, calibration
mode, extracted core). In the 2 ns, default-tolerance part of the
calibration-mode run, the reset latch's output (rstb in inuso_sw) rose at
p1's falling edge in clock 14 and held the sum switch open through that
phase 2, so the integrator took no step; the count still read 64 ones on
both, but the count's mean effective input (printed as
cal_count_veff_transistor_mv) read −4.6 mV. The same deck run for 18 clocks,
or for all 142 without the kit's hsa compatibility mode, took every step,
and runs of 16 clocks at 2 ns and 0.1 ns show the latch's storage node
dipping 40 mV at p1's falling edge, far from its inverter's threshold: an
event of the loose integration, not of the circuit (scratch decks, not
committed). Not fixed: the rows read the window at tight tolerances, and
the count row model_match, which the 2 ns span feeds, is met. The calibration
mode now runs 16 clocks (above) and prints no count.

**Noise is an upper estimate.** The .noise run holds the amplifier in unity
feedback with only the comparator's input as its load, so its white noise
spreads over more than 100 MHz. Integrated there it gives 334 µV a sample
(tt), against about 120 µV over the phase-2 loop's bandwidth (its loop
gain crosses over at 44 MHz, amp_loop at tt, extracted core) with a white
density of 2e-16 V²/Hz. The estimate is used as it is,
so the printed SNDR errs low. The 1/f part (about 2.1e-11 V² at tt) gives
10.6 µV in the 1 kHz band.

## Calibration logic flow

inuso_cal goes from RTL to GDS through the kit's stock ORFS flow on
sky130hd (flow/config.mk, flow/inuso_cal.sdc), and flow/corner_sta.tcl then
times the routed design at one corner at a time, with parasitics extracted
by that corner's own calibre rules and the 5 % derate. scripts/cal_flow.py
runs both and reads the reports (make cal-flow, or the cal_flow bench). The
figures below are from cal_flow through `signoff sim` on the routed layout:
2372 µm² of cells in a 69 × 68 µm core, 3.4 min and 273 CPU-s on two cores.

| Figure | slow (ss_n40C_1v60, max RC) | fast (ff_n40C_1v95, min RC) |
|---|---|---|
| setup slack | 12.081 ns | 17.795 ns |
| hold slack | 0.644 ns | 0.157 ns |

The worst setup path is q, which arrives 80 ns after the falling edge, through
the 13-bit count and its compare into u. The worst hold path lies between
the reset synchroniser's two flops. The detailed router ends with 0
violations, and the final design has 0 DRC markers and 0 antenna
violations.

**Parasitics never reached the timer** (cal_flow, slow corner). The first
timing script ran extract_parasitics and then report_checks. OpenRCX keeps
what it extracts in the database, so OpenSTA timed 207 unannotated drivers
without any wire load. Fix: the script writes the SPEF and reads it back,
and cal_flow.py refuses a report in which a driver with a load has no
parasitics.

**Drivers with nothing to annotate** (cal_flow, both corners). After that
fix 5 drivers stayed unannotated: an unused half-adder sum, the clock
tree's three dummy loads and the unused output of a tie cell. None of them
drives a load. Fix: only unannotated drivers whose net has a load are
counted, and that count must be 0.

**Slow view at the wrong temperature** (cal_flow). The first slow corner
was ss_100C_1v60. At 1.60 V the cold view is the slower one (temperature
inversion): on the routed design ss_n40C_1v60 gives 12.081 ns of setup
slack against 12.932 ns. Fix: the slow corner is ss_n40C_1v60, the
temperature of the modulator's ss_cold corner. At 1.95 V the cold view is
the faster one (0.157 against 0.170 ns of hold slack), so the fast corner
is ff_n40C_1v95.

**check_drc not found** (cal_flow, final checks). In this OpenROAD the
detailed router's checker exists only as drt::check_drc. It prints no
count, and an empty report cannot be told from a check that did not run.
Fix: flow/final_checks.tcl calls drt::check_drc and takes the count from
the database's DRC marker category, which must exist.

## Calibration logic

**The reset clock ended with a step** (inuso_sw with the logic's reset
timing). inuso_cal releases mod_rst_n just after the rising clk edge that
ends the reset clock. p2 falls 45 to 67 ns after that edge (D and p2's high
time in the datasheet's Timing table), so the edge comes before the reset
clock's phase 2 ends. inuso_sw gated the sum switch with rst_n directly, so
the switch closed for the rest of that phase 2 and the integrator took a
whole q = 0 step. In mod_quiet's bench at tt (16
clocks, extracted core, maxstep 5 ns) vo − vcm read +113.5 mV late in
phase 1 of the first clock after reset, k·V_in for V_in = 0.45 V. The model
and the reference SAR take no step in the reset clock, and the SAR's
threshold (then a count above 2049) assumes an emptied integrator. With the step put into the model
the ideal loop's search ended one code high (+3 mV on c = −5, 0 mV on
c = +1), and a scratch model run (not committed) moved 84 of 280 offsets
from −7 to +7 mV to another code, worst residual 0.55 mV against 0.40 mV.
Fix: inuso_sw takes rst_n through a static latch that is transparent in
phase 1 (inuso_sw_latch), so the sum switch stays open through the whole
phase 2 of a reset clock. The same bench then read +1.1 mV at that clock.
Benches that release rst_n in the middle of phase 1 (int_step, cal_mc,
cal_steps) see no change. sw_ron's decode table still holds, because each
phase 2 there follows a phase 1 with the same rst_n.

**The threshold of 2049 did not centre the bracket** (inuso_cal, the
reference SAR, cal_mc; R18, R23). From an emptied integrator a count of 4096
rounds 4096·V_eff/V_REF, so "clear above 2049" decided at +0.44 mV and left
−0.06 to +0.44 mV on the ideal loop at 0.5 mV steps; in the sign-off before
the fix every one of ss_cold's 40 samples ended positive (+0.007 to
+0.495 mV). "Above 2048" decides at +0.15 mV and leaves 0.45 mV at 85 C's
0.6 mV steps. Fix: after the 4096 counted decisions the logic takes one
more, q_next, the sign of the integrator's final state, and clears the bit
when 2·ones + q_next > 4098, a half count that decides at +0.29 mV: −0.20 to
+0.29 mV at 0.5 mV steps and −0.31 to +0.29 mV at 0.6 mV (model, 325 offsets
from −7 to +7 mV). A step takes 4100 clocks; cal_logic counts 20,503 from
rst_n's release to done. cal_logic's case plus_3p3mv has a trial of
exactly 2049 ones with q_next = 1 (c = −6), where the dropped half count
keeps the bit; signoff/faults/sar_half_count_dropped.patch is caught there.

**cocotb's Python clock** (cal_logic). With cocotb's default clock, a Python
coroutine, and writes held for the next read-write phase, the bench took
141 CPU-s for its 25 cases, and a bare wait for the falling edge cost 145 µs
a clock. Fix: the clock runs in cocotb's GPI layer and q is written at once
(COCOTB_TRUST_INERTIAL_WRITES). This is safe because q is driven on the
falling edge, half a clock before the RTL takes it. The bench now takes
72 CPU-s.
