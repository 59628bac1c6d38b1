mod_veff: inuso_mod's mean effective input over 128 counted clocks, V_in through a source of rsrc, trim code 0, optional supply square
* Prints ones, veff_mv (the mean effective input less V_in over the 128
* counted clocks, from the ones and the integrator's state late in phase 1
* at both ends: scripts/measure.py veff), iin_na (the pin's mean current
* from the source over the same clocks) and, with the square, its delay.
.include ../spice/inuso_mod.spice
.param vdd=1.8 vref=1.2 vcm=0.9 ibias=10u fclk=5meg
* the square: the supply ripple V lower while clk is high, both 1 ns edges
* ripple_delay after the clk edges (mod_ripple's square at 0.05 and 0)
.param ripple=0 ripple_delay=0
VSUP vsup 0 PULSE({vdd} {vdd-ripple} {ripple_delay} 1n 1n {0.5/fclk-1n} {1/fclk})
.include mod_bench.inc
.param vin=0.6
.include mod_normal.inc
* the whole run at the tolerances of mod_quiet's settled window: the mean
* over the counted clocks carries the per-clock charge error of the setting
.param sim_tmax={accurate ? 0.1n : 5n}
.meas tran iin_avg avg i(vin) from={6/fclk} to={134/fclk}
.meas tran iin_na param='-iin_avg*1e9'
.meas tran ripple_mv param='ripple*1e3'
.meas tran ripple_delay_ns param='ripple_delay*1e9'
.tran 1n {135/fclk} 0 {sim_tmax}
.save v(clk) v(rst_n) v(q) i(vsup) i(vin) v(vcm) v(xdut.vo) v(xdut.p1) v(vin_s) v(vref_s)
.control
set num_threads=1
option reltol=$&win_reltol chgtol=$&win_chgtol
run
set wr_singlescale
set wr_vecnames
wrdata mod_q.txt v(clk) v(rst_n) v(q) v(vcm) v(xdut.vo) v(xdut.p1) v(vin_s) v(vref_s)
quit
.endc
.end
