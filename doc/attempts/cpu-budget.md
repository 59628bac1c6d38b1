# The sign-off's CPU budget

The budget (architecture, "CPU budget"; design review R28): the signoff runs
of a clean-clone `.ci/run` cost no more CPU than at df817ed, measured on the
same kind of machine. Figures: CPU-s of all signoff runs from the shell's
`times` in `.ci/run` (8 threads, empty HOME); by bench, each run's seconds
(one ngspice thread a run) or the CPU-s that a command bench prints.

Two machines. On the earlier one (figures from the runs of the time):

| Clean-clone CI | wall | signoff CPU-s | cal_mc | model | mod_ripple | mod_quiet (two) | int_step |
|---|---|---|---|---|---|---|---|
| df817ed | 787 s | 5694 | 3325 (20.8 a run) | 1124 | 593 | 313 | 211 |
| e4d8d32 | 1173 s | 8252 | 5312 (33.2 a run) | 1524 | 669 | 354 | 242 |

The deck benches' figures in that table count queued runs' waits (design
notes, "Queued runs counted as running"); the totals do not. On the present
machine, two runs of each commit, the deck benches timed from each run
log's birth:

| Clean-clone CI | wall | signoff CPU-s | cal_mc | model | mod_ripple | mod_quiet | mod_quiet, crossing | int_step | comp_margin |
|---|---|---|---|---|---|---|---|---|---|
| df817ed, run 1 | 933 s | 6981 | 3954 (24.7 a run) | 1325 | 839 | 235 | 224 | 299 | 87 |
| df817ed, run 2 | 909 s | 6748 | 3676 (23.0 a run) | 1364 | 846 | 233 | 220 | 314 | 89 |
| e952613 | 1019 s | 7134 | 4824 (30.2 a run) | 919 | 664 | 149 | 214 | 193 | 79 |
| 694e122, run 1 | 930 s | 6452 | 4370 (27.3 a run) | 895 | 571 | 125 | 187 | 122 | 68 |
| 694e122, run 2 | 923 s | 6457 | 4405 (27.5 a run) | 856 | 570 | 142 | 189 | 133 | 54 |

e952613 and 694e122 differ only by KLU in int_step and comp_margin (about
45 CPU-s by those benches' own runs); the rest of the gap between their
figures is the machine's spread from run to run, up to 10 % in this set.
Each of the five runs added the faults, amp_gain, amp_loop, amp_psrr,
cal_flow and the drawn core's runs, 140 to 170 s in all.

## Attempt 1: cal_mc's clocks and tolerances

One settling clock instead of two, q = 1 in even clocks so that the +15
step keeps a q = 1 jump clock before it, and the reset clock at reltol 1e-3
and chgtol 1e-14: eight clocks after reset instead of nine. make
cal-mc-setting failed at ff_hot nominal: the +15 step read 0.042 mV off the
accurate run (limit 0.03 mV). Rejected in scratch runs of the check's decks
(not committed): the +15 step read first (saves no clock: its jump needs a
clock of its own either way), the pairs read before and after the jump in
one clock (phase 1 too short for both), tmax 10 ns (−0.09 mV), trtol 20
(−0.18 mV), Gear integration (more CPU than trap).

## Attempt 2: the reset clock at reltol 3e-4, chgtol 1e-14

With the rest of attempt 1. make cal-mc-setting passes at all four corners,
nominal and on samples 1 and 2: worst 0.0196 mV (ff_hot, mismatch)
(doc/results/cal_mc_setting.txt).

## Attempt 3: the other long benches

- The model bench: calibration mode as a 16-clock run whose window starts
  at clock 16 instead of after 134 clocks (make model-window-setting).
- int_step: one reset clock and the state set by .ic, four clocks and
  80 ns instead of seven clocks (make long-setting: within 0.55 ns).
- mod_quiet and mod_ripple: 5 ns steps at reltol 1e-3 for the count (equal
  to the accurate count everywhere); their mean effective input over the
  128 counted clocks disagrees with the accurate run by up to 0.25 mV at
  that setting and at the earlier 2 ns one, and a setting that agrees costs
  4 to 5 times as much (design notes), so veff_mv is read over an 8-clock
  window after the counted clocks at tight tolerances; KLU for the
  modulator's decks and the model bench.

The crossing's mod_quiet keeps a 2 ns count (1.05 V sits on a count
boundary: 5 ns counted 111 against the accurate 112; design notes), 65 CPU-s
more than at 5 ns.

## Attempt 4: the model bench's counted clocks at 5 ns, KLU in two small benches

- The model bench at 5 ns (scratch run, signoff sim at the four corners,
  not committed): ss_cold lost the integrator again (128 ones, veff_error
  −286 mV), as the design notes record for the older deck; tt, ss_hot and
  ff_hot counted 48. Rejected.
- KLU in int_step and comp_margin: the same figures to the printed digit
  at tt and ss_hot (int_step) and sf_cold (comp_margin), 15 % and 11 % less
  CPU (signoff sim, one run each); make long-setting reran int_step.

## Result

At 694e122 the budget was kept: both its runs (6452 and 6457 CPU-s) cost
less than both of df817ed's (6981 and 6748), 4 % below the cheaper one.
e952613's single run read 7134, 2 % above df817ed's dearer run. By bench,
cal_mc still costs more a run than at df817ed (27.3 and 27.5 CPU-s against
24.7 and 23.0: the settled pairs, R19), and the model bench (−35 %),
mod_ripple (−32 %), mod_quiet (−43 %), int_step (−58 %) and comp_margin
pay for it. The crossing's mod_quiet saves 15 %.

## The input pin's row

The row source_10k added pin_source at four corners: two copies of the
modulator for 16 clocks at 2 ns steps and loose tolerances (5 ns lost the
loop at ss_cold, V_in = 0.15 V), within 0.012 mV of the accurate run at
every corner (make long-setting). It costs 285 CPU-s in CI's clean clone at
7fe6953 with eight runs side by side, against 31 to 45 s a run with four
side by side (make long-setting).

On a later day, one clean-clone run each: 7305 CPU-s at 7fe6953 and 7457 at
4e5beb3, which lacks the row and the twins' local gates. That machine ran
about 15 % slower than on the day of the table above (cal_mc 30.3 and
32.0 CPU-s a run). Four cal_mc samples at tt and ff_hot, run side by side
from both commits, cost 30.4 to 33.5 CPU-s a run on both, so the twins'
gates cost nothing there. The addition is therefore 285 CPU-s, about 4 %,
and is not paid for by a cheaper setting; the total read lower only by the
spread between runs. The budget stays open in signoff/pending.
