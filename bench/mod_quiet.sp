mod_quiet: inuso_mod, 128 clocks after reset, V_in = 0.45 V, trim code 0, quiet supply
* Prints ones (q high at 128 rising clk edges, after two discarded decisions,
* counted by scripts/measure.py from the table written below), veff_mv (the
* mean effective input less V_in over the 8-clock window after them, from
* the ones and the integrator's state at both ends) and idd_ua.
.include ../spice/inuso_mod.spice
.param vdd=1.8 vref=1.2 vcm=0.9 ibias=10u fclk=5meg
VSUP vsup 0 {vdd}
.include mod_bench.inc
* steps of 5 ns at loose tolerances for the counted clocks: the count agrees
* with the accurate setting, their mean effective input not (up to 0.25 mV
* off); the window after them at tight tolerances (make long-setting);
* count_tmax: the crossing's configuration sets 2 ns, since its 1.05 V sits
* on a count boundary where 5 ns counted one less than the accurate run
.param count_tmax=5n
.param sim_tmax={accurate ? 0.1n : count_tmax}
.include mod_normal.inc
* the window: clocks 134 to 141, after the counted 5 to 132 and one more
VTIGHT window 0 PWL(0 0 {134/fclk} 0 {134/fclk+1n} 1)
.tran 1n {143/fclk} 0 {sim_tmax}
.save v(clk) v(rst_n) v(q) i(vsup) v(vcm) v(xdut.vo) v(xdut.sum) v(xdut.p1) v(xdut.p2) v(vin_s) v(vref_s) v(window)
.control
set num_threads=1
option reltol=$&sim_reltol chgtol=$&sim_chgtol
stop when v(window) > 0.5
run
delete all
option reltol=$&win_reltol chgtol=$&win_chgtol
resume
set wr_singlescale
set wr_vecnames
wrdata mod_q.txt v(clk) v(rst_n) v(q) v(vcm) v(xdut.vo) v(xdut.p1) v(vin_s) v(vref_s)
* the waveform for doc/plots (tt only; scripts/plot_mod_quiet.py)
wrdata mod_wave.txt v(clk) v(rst_n) v(q) v(vcm) v(xdut.vo) v(xdut.sum) v(xdut.p1) v(xdut.p2)
* quit here: in batch mode ngspice would otherwise run the analysis again
quit
.endc
.end
