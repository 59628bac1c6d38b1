# INUSO design notes

Each design failure met while building INUSO: what failed, its cause, and
the fix. Figures name their run (bench, corner, netlist); every run here is
on the schematic (the blocks' SPICE netlists with estimated wire loads). A
figure of a state that no longer exists was printed by that bench on the
netlist of the time, and cannot be re-run from the current sources.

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
the time; 45.1 to 74.2 ns with the steered ones, clk_timing).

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

## Benches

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

**{param} in .control** (several decks). ngspice does not substitute
`{...}` expressions inside .control; the values are taken through
`.meas`/`.param` lines instead.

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
