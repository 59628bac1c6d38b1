INUSO design review
===================

The architecture was reviewed twice before design work: a first round on
the plan (R1 to R11), a second on its mismatch, layout and fault plan (R12
to R17), two cases on the first transistor cut (S1, S2) and one found by
the logic's bench (S3). A third review of the built design found R18 to
R22 and, on the architecture's answers, R23 to R28; a fourth, on the
landing of those repairs and the plan of the conversions, found R29 to
R33, and a check of the datasheet against the step sweep found R34. R27
(cal_mc's probes on a drawn switch network) and R29 to R33 are not built
yet: their rows say so, and they stand in signoff/pending. Each row gives
the failing case as the review found it, its severity, the fix, the run that
covers it and its result. Every figure names its bench, corner and netlist;
"extracted" means the drawn core (inuso_core) from its layout with the other
blocks as schematics, "schematic" the blocks' SPICE netlists alone. Severity
is high where a locked row or calibration fails outright, medium where a
budget fails with margin left elsewhere, low where only a figure moves.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - The SAR rule as drafted keeps the sign bit for every negative
       offset: at V_os = −3 mV the search ends at c = −1 with −3.5 mV left.
     - high
     - The SAR runs on u = c + 16 with trim4 = NOT u4, and a positive code
       raises the count.
     - The reference SAR in model/loop.py (tests/test_model.py, in ``make
       test``): +3 mV gives c = −6, −3 mV gives c = +6, +3.3 mV gives c = −7
       through a trial at c = −6 of 2049 ones with q_next = 1, 0 mV keeps c = 0, and
       offsets beyond both ends saturate at −16 and +15 and say so: pass.
       trim_table (extracted core): +0.535 mV per code at tt, +0.484
       ss_cold, +0.589 ss_hot, +0.587 ff_hot. cal_logic (rtl/inuso_cal.sv
       in Icarus around the model, 26 cases): the RTL reaches the reference
       SAR's code with the same trials in the same clocks for 0, ±3 mV,
       +3.3 mV, ±10 mV (saturating at −16 and +15), 16 seeded offsets, a
       finite-gain loop and two resets in mid-search: 0 failures.
   * - R2
     - Mid-rail transmission gates are off at ss_cold (V_GS 0.72 V against
       V_T near 0.95 V); int_step, count and pm fail.
     - high
     - Bootstrapped nfets for vin, vcm, sum and reset; vref a pfet with
       its well on vref; ground an nfet.
     - sw_ron (schematic of inuso_sw): worst switch 4.15 kΩ (the sum switch
       at 1.2 V) at ss_cold and 1.57 V; 1.72 kΩ tt, 3.13 ss_cold, 3.67
       ss_hot, 1.31 ff_hot; decode errors 0 of 664 at every corner. At the
       crossings (``make crossings``): worst 4.53 kΩ at ss, 85 C, low R and
       C; ≤ 5 kΩ everywhere.
   * - R3
     - The clock-synchronous square on VDD lands on the sampling instants:
       sum is 25 to 35 mV off, about 3 counts.
     - high
     - The clock generator delays both clk edges by D = 40 to 80 ns.
     - mod_ripple (extracted core) counts 48 at all four corners, with the
       square's edges on the clk edges: met. The phase sweep (``make
       ripple-sweep``, doc/results/ripple_sweep.txt): at tt the counts are
       48 for delays of 0, 25, 75, 100, 125 and 175 ns, but 45 at 50 ns and
       52 at 150 ns, where the edges land 2 ns before p2 and p1 fall (52 ns
       after the clk edges at tt), the sampling instants; at ss_hot 48, 47, 48, 50 for 0,
       50, 100, 150 ns (a run before the core's headroom change). The
       supply_step sweep that replaced it (``make step-sweep``,
       doc/results/step_sweep.txt, extracted core, V_in = 0.6 V) reads
       −0.11 mV with the edges on the clk edges at tt and ss_hot, and more
       than 2 mV only for delays of 45 to 51 and 144 to 151 ns at tt (worst
       −25.2 and +27.0 mV) and 46 to 56 and 144 to 156 ns at ss_hot,
       from 8.0 ns (tt) and 12.3 ns (ss_hot) before each sampling instant.
       The datasheet's keep-out (Supply steps) covers them (R34).
       The path is the amplifier's stage-2 pfet with C_c (``make
       step-split``); three attempts at its compensation missed 2 mV, so
       it stays open in signoff/pending (inuso-supply-step).
   * - R4
     - The residual budget does not close at ss_hot: 1.36 mV against
       1.2 mV.
     - high
     - Clear a bit above 2049 (since replaced by the half count, R23),
       budget the 85 C step, trim DNL ≤ 0.1 step, gain ≥ 66 dB.
     - trim_table (extracted core, DC): step 0.484 to 0.588 mV (0.588
       ss_hot, 0.587 ff_hot; 0.599 at fs, 85 C, 1.62 V in the
       crossings), worst DNL 0.011 step. The 85 C step judged on the loop
       (cal_mc's trim_sign figure, +15 against 0 on the transistor
       integrator): 0.594 to 0.608 mV at ss_hot and 0.594 to 0.610 mV at
       ff_hot over 40 samples, above the Blocks table's 0.6 mV by up to 2 %
       (signoff/pending), inside the residual budget's s_max of 0.61 mV
       only at its edge. Gain ≥ 77.5 dB (amp_gain, every corner). cal_mc,
       worst of 40: residual 0.259 mV tt, 0.274 ss_cold, 0.343 ss_hot,
       0.362 ff_hot (≤ 1.2 mV) (whole sign-off, CI clean clone at 694e122): met.
   * - R5
     - Calibration mode never runs on transistors; a swapped decode or a
       mode-dependent charge would pass every row.
     - high
     - cal_mc measures each sample's calibration-mode steps with swap 0
       and 1 on transistors, and the model uses them.
     - cal_mc runs each sample's calibration-mode pair with swap 0 and 1 on
       the transistor loop (extracted core): halves_mv −0.61 to +0.44 mV over
       the 160 samples, the C_sa against C_sb mismatch that the swap
       cancels; mode_diff +0.004 to +0.078 mV (whole sign-off, CI clean clone at 694e122). sw_ron's decode checks that
       the half that swap names takes vref (0 errors). The model bench runs
       the calibration mode on the transistors (extracted core) and on the
       model, swap rising at its settled window and falling after four of
       its clocks: cal_veff_error −0.003 to +0.001 mV (R21). Until the
       calibration mode's run was cut to 16 clocks for the CPU budget
       (R25), it counted 64 ones on both at every corner.
   * - R6
     - The DAC's edge kicks sum by 0.58 V and vo 0.47 V the wrong way, so
       vo travels 0.8 V; settling takes 80 ns or more at ss_hot.
     - high
     - Slew ≥ 40 V/µs and β·UGB ≥ 25 MHz at ss_hot (tail 50 µA, stage 2
       100 µA).
     - int_step (extracted core, one reset clock since the CPU budget's
       work): worst 34.4 ns (ss_hot); 27.8 tt, 32.8
       ss_cold, 27.9 ff_hot (whole sign-off, CI clean clone at 694e122) (91.85 ns at ff_hot before the clock
       generator's ramp sources took a filtered vbn: design notes);
       38.4 ns (42.5 ns at fs, 85 C, the worst crossing) at sf, −40 C, 1.62 V in the crossings; ≤ 80 ns
       everywhere.
   * - R7
     - The trim reaches +5.85 mV at −40 C while the worst of 40 samples
       needs about 6 mV.
     - high
     - σ(V_os) ≤ 1.0 mV (pair 48 µm², mirror 58 µm²), reach ±6.5 mV at
       −40 C.
     - trim_table at ss_cold (extracted core): reach −7.76 to +7.24 mV;
       −7.64 to +7.15 at sf, −40 C (crossings); ≥ ±6.5 mV. cal_mc: worst
       offset before calibration 2.76 mV (ff_hot), σ 0.92 to 0.93 mV at each corner
       over the 40 samples (loop offset at code 0, capacitor halves
       included), found codes −5 to +5, none saturated.
   * - R8
     - The output flip-flop could sample a latch that is resetting; q
       sticks and the count reads 0 or 128.
     - high
     - An SR stage holds the decision until the next strobe.
     - comp_margin: 0 resolve and 0 decision errors at the four corners
       and the eight crossings; margin ≥ 90.13 ns, q settles ≥ 4.90 ns
       before p2d rises (≥ 2 ns). Kept at sf, −40 C, 1.62 V as the
       project's row comp_decisions (signoff/inuso_cross.toml).
   * - R9
     - The reset loop (β = 1, C_s on sum) has 20 to 30° of phase margin.
     - medium
     - The sum switch stays open in reset; amp_loop prints pm_reset_deg.
     - amp_loop (extracted core): pm_reset 68.1° tt, 57.6 ss_cold, 82.9
       ss_hot, 83.7 ff_hot; 50.5° at sf, −40 C in the crossings
       (≥ 45°).
   * - R10
     - A poly R_z is outside the allowed devices and loses 10 to 20° at ss
       with low R and C.
     - medium
     - R_z is a triode nfet whose V_GS is V_SG of the stage-2 pfet.
     - amp_loop (extracted core): pm 73.7° tt, 66.7 ss_cold, 87.0 ss_hot,
       87.9 ff_hot; at the crossings ≥ 61.1° (sf, −40 C), 80.0° at ss, 85 C with low R and
       C, 95.5° at ff with high R and C (≥ 55°).
   * - R11
     - The model's agreement row is coarse: one count is 9.4 mV of input.
     - medium
     - The model bench also prints veff_error_mv.
     - model bench in the whole sign-off (extracted core): count_error 0
       at every corner, in both modes until the calibration mode's run was
       cut to 16 clocks (R25), in normal mode since (CI clean clone at
       694e122). The effective-input errors of the
       128-clock runs, at the count's looser setting, read up to 0.20 and
       0.24 mV at ff_hot; they became rows on a settled window (R21, R25).
   * - R12
     - A dummy or a slower edge on one right-plate switch alone leaves
       about 1 fC on the island every clock (4 mV at the input).
     - high
     - The vcm and sum switches change only as a pair, or the left plates
       get the same impedance in both modes.
     - The vcm and sum switches are unchanged, so the twin cancellation on
       rp stands; 1 pF on vin inside inuso_sw makes the left plates see a
       stiff node in both modes. Two changes made to both switches as a
       pair were tried and rejected (see below). Row mode_diff: met.
   * - R13
     - cal_mc's 160 runs at cal_steps' accurate setting take 16 to 35 min
       of the 8 cores.
     - medium
     - A cheaper setting only where it agrees within 0.03 mV at all four
       corners; at most 60 CPU-s a run; cal_steps leaves CI.
     - The chosen setting (tmax 5 ns, trap, KLU; the reset clock at reltol
       3e-4 and chgtol 1e-14, then reltol 3e-4 and chgtol 1e-15; one
       settling clock, eight clocks after reset) agrees with 0.1 ns,
       reltol 1e-4 and 20 settling clocks within 0.020 mV at all four
       corners, nominal and on two mismatch samples (``make
       cal-mc-setting``, doc/results/cal_mc_setting.txt). CPU: 27.3 and
       27.5 CPU-s a run in the mean in two whole sign-offs (CI clean clone
       at 694e122, eight runs at once; ≤ 60), against 24.7 and 23.0 at
       df817ed on the same machine. cal_steps left CI (``make
       cal-steps``).
   * - R14
     - The model-moving fault on the residual row would rerun cal_mc 160
       times.
     - medium
     - An own-command fault on one fixed seed at tt.
     - signoff/faults/trim_bit3_four_units.patch leaves four of bit 3's
       units out of spice/inuso_trim.spice, a gap of about 2.7 mV next to
       code 0. Its own check (``make trim-gap-check``: cal_mc at tt on the
       schematic, seed 5, two samples) reads a residual of 1.497 mV on
       sample 50002 (offset +1.089 mV, code −1) and misses the row; the
       clean copy reads 0.012 and 0.014 mV (cal_mc's bench lists
       residual_mv as printed, since figures that far below 1.2 mV looked
       to signoff like a missing prefix).
   * - R15
     - A sample calibrated to a negative normal-mode error fails a lone
       max.
     - low
     - residual_mv is a magnitude; residual_signed_mv is printed beside it.
     - residual_mv is a magnitude, residual_signed_mv is printed beside
       it: −0.362 to +0.274 mV over the 160 samples (whole sign-off, CI clean clone at 694e122); the residual row is
       met on the magnitude.
   * - R16
     - The mirror-diode fault raises the phase margin, so amp_loop passes
       it; the SAR threshold fault acts only at a count of exactly 2049.
     - medium
     - Aim the first at amp_gain; add a +3.3 mV case to cal_logic.
     - The mirror-diode fault (signoff/faults/mirror_diode_x1.patch) is
       caught by the gain row in ``signoff run signoff/inuso_core.toml``.
       With the half count (R23) the +3.3 mV case's trial at c = −6 counts
       2049 ones with q_next = 1 and clears the bit, ending at c = −7; the
       reference SAR without q_next ends at c = −6 (tests/test_model.py).
       cal_logic's +3.3 mV case catches
       signoff/faults/sar_half_count_dropped.patch (9 failed checks).
   * - R17
     - The plan's trim row had 41 pfets, the netlist 40.
     - low
     - 8 diode units, 31 steered units and the fixed unit.
     - spice/inuso_trim.spice and the layout hold 40 units: 8 diode, 31
       steered in binary groups, 1 fixed, and two end dummies whose drains
       sit on vss; each bit's units placed about the row's centre (the
       placement test, R26). LVS matches uniquely.
   * - S1
     - A reversed trim DAC would pass every locked row while calibration
       drove the offset to the end of the range.
     - high
     - The transistor loop's step at code +15 against code 0 is measured in
       every mismatch sample and held to a row (trim_sign).
     - cal_mc, row trim_sign, least of 40 (+15 against 0, extracted core):
       +0.540 mV per code tt, +0.476 ss_cold, +0.594 ss_hot, +0.595 ff_hot
       (≥ +0.25): a positive code raises the count. cal_steps without
       mismatch (``make cal-steps``, +15 against −16): +0.547 tt, +0.493
       ss_cold, +0.601 ss_hot, +0.602 ff_hot, beside
       trim_table's +0.535, +0.484, +0.588, +0.587.
   * - S2
     - The limit is on the normal-mode offset, but calibration nulls the
       calibration-mode one; the modes read 0.27 to 0.37 mV apart.
     - high
     - The residual is computed from each sample's normal-mode step; the
       mode difference is fixed at its cause (see below).
     - cal_mc computes each sample's residual from its normal-mode step at
       the found code; row mode_diff (calibration less normal mode, each of
       40 samples, within ±0.1 mV): +0.004 to +0.078 mV (whole sign-off, CI clean clone at 694e122), met. cal_steps
       without mismatch: +0.023 mV tt, +0.011 ss_cold, +0.034 ss_hot, +0.044 ff_hot.

   * - S3
     - The logic releases mod_rst_n on the rising clk edge, D before the
       reset clock's phase 2 ends, and inuso_sw gated the sum switch with
       rst_n directly: the reset clock ended with a whole q = 0 step, so
       the first decision was not on an emptied integrator, and the
       threshold of 2049 no longer centred the bracket (the ideal loop's
       +3 mV case ends at c = −5).
     - high
     - inuso_sw takes rst_n through a latch that is transparent in phase 1,
       so the sum switch stays open through the reset clock's phase 2.
     - mod_quiet's deck at tt (16 clocks, extracted core): vo − vcm late in
       phase 1 of the first clock after reset read +113.5 mV before, +1.1 mV
       after. sw_ron at tt: 0 decode errors of 664, worst R_on 1.72 kΩ.
   * - R18
     - The SAR's threshold of 2049 does not centre the bracket: from an
       emptied integrator the count rounds, so clearing above 2049 decides
       at +0.44 mV; every one of ss_cold's 40 samples ended positive
       (+0.007 to +0.495 mV).
     - high
     - The half count of R23.
     - See R23. cal_mc's residual_signed_mv, range of 40 (whole sign-off,
       model on transistor-measured samples, extracted core; CI clean
       clone at 694e122): −0.259 to +0.239 mV tt, −0.195 to +0.274
       ss_cold, −0.343 to +0.245 ss_hot, −0.362 to +0.188 ff_hot; worst
       \|residual\| 0.362 mV (≤ 1.2 mV), mean −0.06 to +0.06 mV at each
       corner.
   * - R19
     - cal_mc reads its step pairs in the first clocks after reset, before
       the bias line and the trim reference settle: at ss_cold the
       normal-mode error reads 0.02 to 0.10 mV high and mode_diff −0.04 to
       −0.09 mV where the settled loop reads about +0.01 mV.
     - medium
     - Settling clocks before the measured pairs (two, then one once the
       schedule put a step of the other sign before each pair: design
       notes), the transient tight after the reset clock (a loose reset
       and settling span moved ff_hot's first pair by 0.05 to 0.06 mV on
       mismatch samples: design notes).
     - ``make cal-mc-setting`` (doc/results/cal_mc_setting.txt, extracted
       core): the chosen setting and clocks against 0.1 ns, reltol 1e-4 and
       20 settling clocks of the same sample, at all four corners, nominal
       and on mismatch samples 1 and 2, one settling clock: worst
       difference 0.020 mV (calibration mode, ff_hot, a mismatch sample)
       (≤ 0.03 mV). At ss_cold the reference's pairs read −0.054 mV in
       clock 2 and −0.046 to −0.048 mV from clock 4 to 14, the chosen
       setting's first pair −0.050 mV. mode_diff (whole sign-off, CI clean clone at 694e122): +0.012 to
       +0.034 mV tt, +0.004 to +0.024 ss_cold, +0.028 to +0.046 ss_hot,
       +0.024 to +0.078 ff_hot (within ±0.1 mV). cal_mc's cost: R13.
   * - R20
     - The input pin draws a mean current from the source (about 108 nA at
       tt, V_in = 0.6 V): through 30 kΩ and 100 kΩ the mean effective input
       reads 1.2 mV and 8.3 mV low; no bench uses more than 1 kΩ.
     - high
     - The pin's mean current, capacitance and error against the source
       stated at every corner in the datasheet; 10 kΩ held as a row of the
       project's own (source_10k); the driver's charge at 30 kΩ attempted
       three times (less decoupling, a reservoir, a reservoir with dummy
       switches), none kept.
     - mod_veff over 1, 10, 30 and 100 kΩ at V_in = 0.15, 0.6 and 1.05 V
       at every corner (``make source-sweep``, doc/results/source_sweep.txt,
       extracted core): the pin draws 68 to 123 nA; the source's share is
       −0.049 to +0.027 mV through 10 kΩ, −0.24 to −2.11 mV through 30 kΩ
       and −4.3 to −12.1 mV through 100 kΩ (ss_hot at 0.6 V from a rerun at
       2 ns after a solver fault at 5 ns, design notes). source_10k (pin_source,
       V_in = 1.05 V, two copies on one time grid): −0.017 mV tt, −0.030
       ss_cold, −0.036 ss_hot, −0.038 ff_hot: met. 30 kΩ
       stays open in signoff/pending (inuso-source-30k).
   * - R21
     - model_match cannot see an error that matters (9.4 mV a count); the
       model's mean effective input read 0.20 mV off the transistors' at
       ff_hot (normal) and 0.24 mV (calibration).
     - medium
     - Rows of the project's own, veff_error and cal_veff_error, within
       ±0.1 mV, from a settled window (R25).
     - model bench (whole sign-off, CI clean clone at 694e122; extracted core): veff_error
       +0.000 mV tt, −0.005 ss_cold, −0.002 ss_hot, −0.001 ff_hot;
       cal_veff_error −0.000 mV tt, −0.003 ss_cold, +0.000 ss_hot, +0.001
       ff_hot (within
       ±0.1 mV); model_match 0 at every corner: met.
   * - R22
     - No check sees the drawn core's placement: a pair row drawn AABBBBAA
       like the other, or a trim bit on one side, passes DRC, LVS and
       every row.
     - medium
     - A placement test that reads the GDS (R26).
     - See R26.
   * - R23
     - A plain threshold of 2048 decides at +0.15 mV and leaves 0.45 mV at
       85 C's 0.6 mV steps.
     - high
     - Clear the bit when 2·ones + q_next > 4098 (q_next: one more
       decision, the sign of the final state); 4100 clocks a step.
     - rtl/inuso_cal.sv, model/loop.py and cal_mc take the half count.
       Ideal loop (model, 325 offsets from −7 to +7 mV): −0.20 to +0.29 mV
       at 0.5 mV steps, −0.31 to +0.29 mV at 0.6 mV. cal_logic: 26 cases,
       0 failures, the known answers from the model (±3 mV: c = +6, −6;
       +3.3 mV: c = −7 through a trial at c = −6 of 2049 ones with
       q_next = 1; 0 mV: c = 0; saturation at −16 and +15); cal_clocks
       20,503 (≤ 25,000). signoff/faults/sar_half_count_dropped.patch
       (clear when ones > 2049) keeps the bit in that trial and ends at c = −6: caught (9 failed
       checks).
   * - R24
     - mode_diff cannot see a twin imbalance of the vcm and sum switches:
       its charge is the same in both modes (0.5 fC is 2 mV of offset).
     - medium
     - A row of the project's own on cal_mc's normal-mode charge term,
       within ±0.5 mV; identical local gates for both twins' bootstrap
       inputs.
     - charge_normal (whole sign-off, CI clean clone at 694e122; switch
       network from its netlist): +0.026 to +0.198 mV tt, −0.026 to
       +0.104 ss_cold, −0.030 to +0.108 ss_hot, +0.107 to +0.304 ff_hot
       (within ±0.5 mV): met. The vcm switch's driver now takes its
       input through a NOR and inverter identical to the sum switch's;
       charge_normal on that netlist
       (whole sign-off, CI clean clone at 7fe6953): −0.027 to +0.170 mV tt,
       −0.081 to +0.102 ss_cold, −0.076 to +0.103 ss_hot, +0.019 to +0.260
       ff_hot: met.
   * - R25
     - The effective-input rows cannot be met at the 128-clock run's
       setting, which moves V_eff by about 0.15 mV.
     - medium
     - Each mode's effective input from a short settled window at a tight
       setting; the 128-clock run keeps the count.
     - Eight clocks after the counted ones at reltol 3e-4, chgtol 1e-15;
       ``make model-window-setting`` (doc/results/model_window_setting.txt):
       the calibration mode as a 16-clock run whose window starts at clock
       16; each mode's window within 0.003 to 0.013 mV (normal) and 0.000
       to 0.011 mV (calibration) of 0.1 ns and reltol 1e-4 throughout at
       the four corners (≤ 0.03 mV). The model bench's cost: R28.
   * - R26
     - A centroid-only placement test passes the pair's bottom row drawn
       AABBBBAA like its top (both centroids coincide).
     - medium
     - Check each row's order against its pattern and each device's
       fingers beside the end dummies as well as the centroids; bit 0
       with the fixed unit.
     - layout/check_placement.py (``make placement``, in ``make test``
       through tests/test_placement.py): the drawn core passes; a copy
       with the bottom row AABBBBAA fails on the order and on the end
       fingers (A 4, B 0), and a copy with bit 1 and bit 2 swapped to one
       side fails on the trim bits; a missing or garbled GDS fails.
   * - R27
     - cal_mc reads C_sa, C_sb, C_i and the bias capacitors by instance
       name (@c.xsw.xcsa.c1, ...), which extraction renumbers once the
       switch network is drawn.
     - medium
     - None in this change: the names hold while inuso_sw is simulated
       from its netlist, as it still is; they change with the drawn switch
       network.
     - No test or run yet: open in signoff/pending (review-r27-probes).
   * - R28
     - The 30-minute CI has no budget behind it: 375 CPU-min on the slower
       machine is 47 min on 8 cores.
     - medium
     - A table of CPU time by bench and a no-growth budget.
     - CI prints each bench's time (.ci/run). Two clean-clone runs at
       694e122 against two at df817ed on the same machine (8 threads):
       6452 and 6457 CPU-s of signoff runs against 6981 and 6748, 15.5 and
       15.4 min; cal_mc 4370 and 4405 against 3954 and 3676, the model
       bench 895 and 856 against 1325 and 1364, mod_ripple 571 and 570
       against 839 and 846, int_step 122 and 133 against 299 and 314; the
       longest single run 238 CPU-s (a model bench corner). The no-growth
       budget is kept (README's table, doc/attempts/cpu-budget.md). The
       row source_10k since adds pin_source's 285 CPU-s (CI clean clone at
       7fe6953: 7305 CPU-s, against 7457 for 4e5beb3 on the same later
       day), not yet paid for by a cheaper setting: open in signoff/pending
       (inuso-cpu-budget).
   * - R29
     - The clock generator's vbn filter XRF has its gate on vdd: a 50 mV
       step moves vbn by +1.57 mV at tt, still +0.62 mV 5 ns later; at
       ss_cold XRF's τ is about 1 µs and no run starts vbnl from 0 V.
     - medium
     - The gate on a quiet copy of vdd, or cascoded ramp sources and no
       filter; a power-up run sets the least rst_n hold.
     - Not built. The supply split (``make step-split``, tt, square 48 ns
       after the clk edges, extracted core) shows it is not the path of
       a step at the sampling instants: the clock generator alone on the
       square moves the mean effective input by +0.16 mV, against
       −23.1 mV for the core alone. Open in signoff/pending
       (review-r29-vbn-filter).
   * - R30
     - conv_code could not fail for a late window or a short conversion at
       0.45 V (q repeats every 8 clocks).
     - medium
     - The whole word against the word from the same run's q.
     - Not built: no decimation filter yet (review-r30-conv-code).
   * - R31
     - A DC input does not dither the first-order loop through the sinc²
       filter (0.29 mV peak-to-peak words near V_REF/2).
     - low
     - A printed DC sweep's worst spread in the datasheet.
     - Not built: no decimation filter yet (review-r31-dc-dither).
   * - R32
     - The second-order loop's resolution was overstated by 3 bits.
     - low
     - The plan corrected; an offset budget for the second stage.
     - Not built: no second-order loop yet (review-r32-second-order).
   * - R33
     - A code found at −40 C and loaded at 85 C is off by 0.97 mV.
     - medium
     - The residual of a code applied at another corner, printed.
     - Not built: no cal_skip yet (review-r33-stored-code).
   * - R34
     - The supply-step keep-out sat at D, 4 to 8 ns after the sampling
       instants.
     - medium
     - Placed by S, S − 20 ns to S + 2 ns.
     - ``make step-sweep`` (tt, ss_hot, extracted): every point outside
       reads within 0.14 mV.

Calibration mode against normal mode
------------------------------------

We split the difference with steady step pairs (the loop of cal_steps, tt,
0.1 ns steps, reltol 1e-4):

- The first cut's 0.27 to 0.37 mV (cal_steps, schematic) also held
  bench and bias effects: the first step after reset read low (the
  amplifier's finite gain, vo starting from vcm), the trim reference drifted
  after the amplifier's start from a rail, and vbn settled over 10 clocks.
  With steady pairs, ``.ic`` and the bias filter resized (design notes),
  0.156 mV (tt) and 0.091 mV (ss_hot) were left.
- Split by source: rp kept −0.922 fC of the vcm switch's charge in normal
  mode and −0.960 fC in calibration mode, 0.15 mV at the input; a 100 Ω vin
  source in place of 1 kΩ moved normal mode by 0.11 mV. So the cause is the
  impedance behind the left plates when rp opens, as the architecture
  suspected.
- Attempt 1, both right-plate switches as a pair, slower gate falls (the
  bootstrap's pull-down 0.42/2): the right plates opened after p1d, so the
  left-plate switches' charge was sampled: 0.58 mV. Rejected.
- Attempt 2, the same at 0.42/1: the gate stopped near 0.7 to 0.9 V against
  the bootstrap's top-plate switch, no clean turn-off. Rejected.
- Fix: 1 pF (8 MIM units) from vin to vss inside inuso_sw, so that the
  left plates see a stiff node in both modes; the twin switches are
  unchanged. rp's charge then differs by 0.007 fC. cal_steps (``make
  cal-steps``, 0.1 ns steps, reltol 1e-4, extracted core, no mismatch):
  +0.023 mV tt, +0.011 ss_cold, +0.034 ss_hot, +0.044 ff_hot (doc/results/cal_steps.corners.txt). cal_mc's row mode_diff:
  +0.004 to +0.078 mV over 160 samples (CI clean clone at 694e122;
  ss_cold's +0.004 to +0.024; −0.089
  to −0.037 before cal_mc read settled pairs, R19).

The split runs and the two attempts were scratch decks on cal_steps' loop at
tt (steady pairs, 0.1 ns steps, reltol 1e-4, extracted core); they are not
committed.
