# INUSO review table

Each finding of the design review of the architecture (R1 to R11, in the
design review's own numbering) and each case of the second review of the
plan (S1, S2), with the bench or test that shows it and its result so far.
Every figure is from `signoff sim` of the named bench on the schematic (the
blocks' SPICE netlists with junction areas and estimated wire loads); the
printouts are in doc/results/ (BENCH.tt.txt at tt, BENCH.corners.txt at
ss_cold, ss_hot and ff_hot; cal_steps.signoff.txt, cal_steps's figures at
every corner from the whole `signoff run`). Rows of the specification are in README.md.

| Finding | Shown by | Result so far |
|---|---|---|
| R1: the SAR rule for the two's-complement sign bit | the trim bench prints the signed slope; cal_logic cases at +3 mV, −3 mV and beyond both ends | trim_table: slope +0.509 mV per code at tt (+0.450 ss_cold, +0.559 ss_hot, +0.570 ff_hot); on the transistor integrator +0.520 mV per code at tt (cal_steps, row trim_sign). The cal_logic cases: not yet, they come with the calibration logic and its bench |
| R2: mid-rail transmission gates off at ss_cold | sw_ron: R_on of every switch along its signal range, and the decode of every switch against its truth table | worst switch 4.15 kΩ (the sum switch at 1.2 V) at ss_cold and 1.57 V, ≤ 5 kΩ; 1.72 kΩ at tt, 3.67 ss_hot, 1.31 ff_hot; decode errors 0 of 664 at every corner. The vin switch is swept over 0.11 to 1.19 V (the bench's ramp between its settled ends) |
| R3: the supply square lands on the sampling instants | mod_ripple beside mod_quiet; a sweep of the square's phase across the period | mod_ripple 48 at every corner, mod_quiet 48 at tt: the square moves no count. The phase sweep: not yet (listed in signoff/pending) |
| R4: the residual budget did not close | trim_table (step, reach, worst DNL) at every corner; gain ≥ 66 dB; cal_mc | step 0.450 to 0.570 mV (≤ 0.6 mV at 85 C: 0.559 ss_hot, 0.570 ff_hot), worst DNL 0.0085 step (ss_hot), gain ≥ 74.5 dB (amp_gain, every corner). cal_mc: not yet |
| R5: calibration mode never ran on transistors | cal_steps: normal mode at V_in = V_REF/2 against calibration mode with swap 0 and 1, plates read in phase 1 | at every corner the half that swap names holds 1.2 V and the other 0 V (la 1.2 / lb 0.0 with swap 0, the reverse with swap 1); the halves differ by 0.002 to 0.013 mV; calibration mode reads 0.27 to 0.37 mV above normal mode (see S2). The model's calibration-mode run: not yet |
| R6: the DAC's kick on sum lengthens settling | int_step, both directions, every corner | worst 27.2 ns (ss_cold); 23.0 tt, 26.3 ss_hot, 20.1 ff_hot; ≤ 80 ns |
| R7: the trim barely reaches the offset at ss_cold | trim_table reach at ss_cold; σ(V_os); cal_mc's offset_mv | reach −7.22 to +6.75 mV at ss_cold (≥ ±6.5 mV). σ(V_os) 0.99 mV on 24 mismatch seeds at tt (scratch runs while sizing the mirror, not a committed bench); g_mp/g_mn is about 0.6, not the 0.4 of the architecture (the mirror's V_SG leaves no room at 1.62 V), which the larger mirror area pays for. cal_mc: not yet |
| R8: the flip-flop could sample a resetting latch | comp_margin: decisions at ±1 mV, margin around the flip-flop's edge, q's setup before p2d | 0 resolve and 0 decision errors at every corner; margin ≥ 90.7 ns, q settles ≥ 4.96 ns before p2d rises (ff_hot), ≥ 2 ns |
| R9: the reset loop was not shown stable | amp_loop's reset configuration; the sum switch open in reset | pm_reset 67.4° tt, 57.2° ss_cold, 81.4° ss_hot, 81.4° ff_hot (≥ 45°), with inuso_sw's reset switch device as the loop's switch; sw_ron's decode checks that the sum switch stays open while rst_n is low |
| R10: R_z in poly was outside the devices | amp_loop at every corner, and at ss_hot with low R and C at the crossings | R_z is a triode nfet whose V_GS is V_SG of the stage-2 pfet; pm ≥ 67.3° at every corner. The crossings run: not yet (listed) |
| R11: the model's agreement row is coarse | the model bench's veff_error_mv | not yet: comes with the model |
| S1: reversed trim polarity would pass every row | cal_steps: the transistor integrator's step at codes +15 and −16 in normal mode; cal_mc's check against the trim table | tt: +15 raises the effective input by 7.89 mV and −16 lowers it by 8.23 mV, +0.520 mV per code, the same sign and size as trim_table's +0.509: a positive code raises the count. Kept as the project's row trim_sign (≥ +0.25 mV per code, every corner): +0.458 ss_cold, +0.570 ss_hot, +0.585 ff_hot. cal_mc's check: not yet (its rule is in signoff/pending) |
| S2: the residual never measured in normal mode | cal_steps: calibration mode against normal mode at V_in = V_REF/2; cal_mc computes the residual from the normal-mode step | calibration mode reads 0.27 mV above normal mode at tt (0.30 ss_cold, 0.32 ss_hot, 0.37 ff_hot), against 0.1 mV in the architecture's budget: the case holds, open and listed in signoff/pending (inuso-mode-difference, with what the runs so far have found of its cause). cal_mc: not yet (its rule is in signoff/pending) |

## The second review's cases, in brief

S1. Calibration relies on a positive trim code raising the count. The plan
never tied that sign to the amplifier's pins, no transistor run used a code
other than zero, and the model would take its sign from the same table, so a
reversed DAC would pass every row while calibration drove the offset to the
end of the range. The transistor integrator's step at codes +15 and −16 shows
the sign; cal_mc is to fail unless that step moves with the code by C_s/C_i
times the trim table's difference.

S2. The limit is on the offset in normal mode, but the plan calibrated and
judged in calibration mode only, and assumed that the two modes differ by
0.1 mV. The plates see different switches and source impedances in the two
modes when the right plate opens, so the charge that the opening switch
leaves can differ. cal_mc is to measure each sample's normal-mode step at
V_in = V_REF/2 with the found code applied and compute the residual from it.
