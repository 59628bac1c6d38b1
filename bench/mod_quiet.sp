mod_quiet: inuso_mod, 128 clocks after reset, V_in = 0.45 V, trim code 0, quiet supply
* Prints ones (q high at 128 rising clk edges, after two discarded decisions,
* counted by scripts/measure.py from the table written below) and idd_ua.
.include ../spice/inuso_mod.spice
.param vdd=1.8 vref=1.2 vcm=0.9 ibias=10u fclk=5meg
VSUP vsup 0 {vdd}
.include mod_bench.inc
.include mod_normal.inc
.tran 1n {136/fclk} 0 2n
.save v(clk) v(rst_n) v(q) i(vsup) v(vcm) v(xdut.vo) v(xdut.sum) v(xdut.p1) v(xdut.p2)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata mod_q.txt v(clk) v(rst_n) v(q)
* the waveform for doc/plots (tt only; scripts/plot_mod_quiet.py)
wrdata mod_wave.txt v(clk) v(rst_n) v(q) v(vcm) v(xdut.vo) v(xdut.sum) v(xdut.p1) v(xdut.p2)
* quit here: in batch mode ngspice would otherwise run the analysis again
quit
.endc
.end
