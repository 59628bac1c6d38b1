# Supply square at the sampling instants

The 50 mV square on VDD, with its 1 ns edges a delay after the clk edges, must move the mean
effective input by at most 2 mV at any delay over the clock period, at tt and ss_hot
(supply_step, V_in = 0.6 V, decisions 8 to 15 after reset, step_mv). The split
(doc/results/supply_step_split.txt) puts the error in the amplifier: C_c ties vo to x1, the
stage-2 pfet M6 ties x1 to vdd once its local loop with C_c settles, so vo follows the edge
within 1 ns and sum follows vo through C_i. The sum node's deviation where p2 falls is
sampled as input.

Every attempt below is on the schematic core (the amplifier's netlist changed, the layout
not), with the other blocks' schematics, at tt. The reference is the design as it stands.

| design | 46 ns | 47 ns | 48 ns | 49 ns | 50 ns | 51 ns | 150 ns |
|---|---|---|---|---|---|---|---|
| as drawn, extracted core | -6.98 | -25.17 | -17.79 | -6.64 | -3.67 | -3.56 | |
| as drawn, schematic core | | | -16.09 | | | | |
| attempt 1 | | -2.38 | -4.65 | +0.06 | +0.17 | | +0.45 |
| attempt 2 | | | -2.71 | | | | |
| attempt 3 | | -2.50 | -3.55 | | | | |

step_mv in mV, supply_step, tt, delay of the square's edges after the clk edges.

The drawn design over the whole period (make step-sweep, extracted core,
doc/results/step_sweep.txt): at tt |step_mv| exceeds 2 mV from 45 to 51 ns and from 144 to 151
ns, worst -25.17 mV at 47 ns and +27.03 mV at 147 ns, and stays within 1.2 mV elsewhere. At
ss_hot it exceeds 2 mV from 46 to 56 ns and from 144 to 156 ns, worst -26.36 mV at 54 ns and
+24.99 mV at 154 ns; the sweep's 2 ns grid stops at 56 and 156 ns, where ss_hot's figures are
still -8.74 and +19.39 mV, and reads -0.12 and +0.08 mV at 60 and 160 ns. No attempt was run
at ss_hot.

## Attempt 1: C_c onto the split point of the input device

Change: each input device (48/1) split into two series halves of 48/0.5 (M1 with M1B, M2 with
M2B, the same W and total L), and C_c moved from R_z at x1 to m1, the point between M1's
halves; R_z removed. The halves' joint is a low-impedance node referred to the tail, not to
vdd, and M1B conveys C_c's current into x1 (current-buffer compensation). x1 then has only
M6's C_gs, the mirror's C_gd and its junctions, so it follows vdd and M6's current holds: vo
no longer follows the edge.

Figures: step_mv as in the table. With the low time cut to 30 ns, so that only one edge falls
near an instant (supply_split): the edge 48 ns after the rising clk edge alone gives -4.33 mV
(sum -4.15 mV where p2 falls), the edge 148 ns after it alone +0.87 mV (vcm -1.05 mV where p1
falls). The amplifier's locked rows on the schematic core, tt, ss_cold, ss_hot, ff_hot: gain
78.4 to 82.2 dB, pm 58.6 to 63.0 deg (reset loop 48.5 to 53.7 deg), psrr 73.5 to 94.0 dB,
settle 35.3 to 41.7 ns.

Outcome: missed, -4.65 mV at 48 ns. The scratch deck of the split (the core alone in the
phase-2 integrator) shows why: x1 still lags vdd by 3.5 mV at the end of the 1 ns edge (x1
has about 7 % of its capacitance to nodes other than vdd), and M6's transconductance turns
that into a current step into vo before the loop answers.

## Attempt 2: attempt 1 with 1 pF from x1 to vdd

Change: eight MIM units (1 pF) from x1 to vdd beside M6's C_gs, so that x1 follows the edge
more closely (the joint of the input device now carries the compensation, and x1's own
capacitance sets the dominant pole).

Figures: -2.71 mV at 48 ns, tt.

Outcome: missed, by 0.7 mV at the one delay run; the settling rows were not run on it.

## Attempt 3: attempt 1 with 2 pF from x1 to vdd

Change: sixteen MIM units (2 pF) from x1 to vdd.

Figures: -2.50 mV at 47 ns, -3.55 mV at 48 ns, tt. int_step on the schematic core: settle
82.25 ns at tt and 82.69 ns at ss_hot, over the 80 ns limit.

Outcome: missed on both counts. The larger capacitor slows the dominant pole at x1, so the main
loop pulls sum back later, and the error 4 ns after the edge grew again (-3.55 against -2.71
mV with 1 pF).

## What is left

No attempt met 2 mV, so the amplifier and its layout are unchanged, and the three misses end
this round. The figures above are at tt only and at a few delays near the p2 instant; ss_hot
was not run on any candidate. The current-buffer compensation is the direction that removes
the cause (the worst of the delays run fell from -25.2 to -4.65 mV), and what remains is x1's
lag behind vdd through the edge. A kept version needs the pair's fingers drawn as split
devices with the joint routed to C_c, the core's sign-off, the locked rows on the extracted
core and the sweep at tt and ss_hot.
