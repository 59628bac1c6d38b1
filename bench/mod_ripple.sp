mod_ripple: inuso_mod, 128 clocks after reset, V_in = 0.45 V, trim code 0, 50 mV clock-synchronous square on VDD
* The supply drops by 50 mV while clk is high, with 1 ns edges on the clk
* edges, as the SoC's logic loads it (design-review finding R3). Prints ones
* and veff_mv, as mod_quiet.
.include ../spice/inuso_mod.spice
.param vdd=1.8 vref=1.2 vcm=0.9 ibias=10u fclk=5meg
* ripple_delay: both edges of the square this much after the clk edges
.param ripple_delay=0
VSUP vsup 0 PULSE({vdd} {vdd-0.05} {ripple_delay} 1n 1n {0.5/fclk-1n} {1/fclk})
.include mod_bench.inc
* steps of 5 ns at loose tolerances for the counted clocks: the count agrees
* with the accurate setting, their mean effective input not (up to 0.25 mV
* off); the window after them at tight tolerances (make long-setting)
.param sim_tmax={accurate ? 0.1n : 5n}
.include mod_normal.inc
* the window: clocks 134 to 141, after the counted 5 to 132 and one more
VTIGHT window 0 PWL(0 0 {134/fclk} 0 {134/fclk+1n} 1)
.tran 1n {143/fclk} 0 {sim_tmax}
.save v(clk) v(rst_n) v(q) i(vsup) v(vcm) v(xdut.vo) v(xdut.p1) v(vin_s) v(vref_s) v(window)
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
* quit here: in batch mode ngspice would otherwise run the analysis again
quit
.endc
.end
