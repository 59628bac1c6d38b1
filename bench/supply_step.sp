supply_step: two copies of inuso_mod at V_in = 0.6 V through 1 kohm, one on a quiet supply and one on the supply square; the square's share of the mean effective input
* Prints veff_ref_mv and veff_mv (the mean effective input less V_in of the
* quiet copy and of the stepped copy over 8 decisions, from the ones and the
* integrator's state at both ends: scripts/measure.py step) and step_mv (the
* second less the first: the square's own share, since the circuit's own
* offset is in both). Both copies run on one time grid, so the setting's
* error is common to both.
.include ../spice/inuso_mod.spice
.param vdd=1.8 vref=1.2 vcm=0.9 ibias=10u fclk=5meg
* the square: the supply ripple V lower while clk is high, both 1 ns edges
* ripple_delay after the clk edges (mod_veff's square)
.param ripple=0.05 ripple_delay=0
VSUP vsup 0 PULSE({vdd} {vdd-ripple} {ripple_delay} 1n 1n {0.5/fclk-1n} {1/fclk})
.include mod_bench.inc
.param vin=0.6 idd_to=20
.include mod_normal.inc
.include mod_reference.inc
* the window: decisions 8 to 15 after reset (taken at clocks 12 to 19);
* the whole run at the tolerances of mod_quiet's settled window
.param sim_tmax={accurate ? 0.1n : 5n}
.meas tran ripple_mv param='ripple*1e3'
.meas tran ripple_delay_ns param='ripple_delay*1e9'
.tran 1n {20/fclk+190n} 0 {sim_tmax}
.save v(clk) v(rst_n) v(q) i(vsup) v(vcm) v(xdut.vo) v(xdut.p1) v(clk_r) v(rst_r) v(q_r) v(vcm_r) v(xref.vo) v(xref.p1) v(vin_s) v(vref_s)
.control
set num_threads=1
option reltol=$&win_reltol chgtol=$&win_chgtol
run
set wr_singlescale
set wr_vecnames
wrdata supply_step.txt v(clk) v(rst_n) v(q) v(vcm) v(xdut.vo) v(xdut.p1) v(clk_r) v(rst_r) v(q_r) v(vcm_r) v(xref.vo) v(xref.p1) v(vin_s) v(vref_s)
quit
.endc
.end
