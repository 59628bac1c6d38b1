mod_quiet: inuso_mod, 128 clocks after reset, V_in = 0.45 V, trim code 0, quiet supply
* Prints ones (q high at 128 rising clk edges, after two discarded decisions,
* counted by scripts/measure.py from the table written below), veff_mv (the
* mean effective input less V_in over those clocks, from the ones and the
* integrator's state at both ends) and idd_ua.
.include ../spice/inuso_mod.spice
.param vdd=1.8 vref=1.2 vcm=0.9 ibias=10u fclk=5meg
VSUP vsup 0 {vdd}
.include mod_bench.inc
* steps of 5 ns: the count and the mean effective input agree with the
* accurate setting (make long-setting)
.param sim_tmax={accurate ? 0.1n : 5n}
.include mod_normal.inc
.tran 1n {136/fclk} 0 {sim_tmax}
.save v(clk) v(rst_n) v(q) i(vsup) v(vcm) v(xdut.vo) v(xdut.sum) v(xdut.p1) v(xdut.p2) v(vin_s) v(vref_s)
.control
set num_threads=1
option reltol=$&sim_reltol chgtol=$&sim_chgtol
run
set wr_singlescale
set wr_vecnames
wrdata mod_q.txt v(clk) v(rst_n) v(q) v(vcm) v(xdut.vo) v(xdut.p1) v(vin_s) v(vref_s)
* the waveform for doc/plots (tt only; scripts/plot_mod_quiet.py)
wrdata mod_wave.txt v(clk) v(rst_n) v(q) v(vcm) v(xdut.vo) v(xdut.sum) v(xdut.p1) v(xdut.p2)
* quit here: in batch mode ngspice would otherwise run the analysis again
quit
.endc
.end
