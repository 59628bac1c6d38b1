pin_source: two copies of inuso_mod at one V_in, one through the bench's 1 kohm and one through rsrc; the source's share of the mean effective input
* Prints veff_ref_mv and veff_mv (the mean effective input less V_in of the
* 1 kohm copy and of the rsrc copy over 8 decisions, from the ones and the
* integrator's state at both ends: scripts/measure.py source), source_mv
* (the second less the first: the source's own share, since the circuit's
* own offset is in both) and iin_na (the pin's mean current through rsrc).
* Both copies run on one time grid, so the setting's error is common to both.
.include ../spice/inuso_mod.spice
.param vdd=1.8 vref=1.2 vcm=0.9 ibias=10u fclk=5meg
VSUP vsup 0 {vdd}
.include mod_bench.inc
.param rsrc=10k
.include mod_normal.inc
.include mod_reference.inc
* the window: decisions 4 to 11 after reset (taken at clocks 8 to 15, the
* state read in clocks 7 and 15), after two discarded and two more in which
* the pin settles (tau = rsrc x 1.25 pF). Loose tolerances serve, since both
* copies share their error (make long-setting), but not with 5 ns steps: at
* ss_cold and V_in = 0.15 V one 3.6 ns step across p2's fall flipped q in
* both copies and the loop lost count
.param idd_to=16
.param sim_tmax={accurate ? 0.1n : 2n}
.meas tran iin_avg avg i(vin) from={8/fclk} to={16/fclk}
.meas tran iin_na param='-iin_avg*1e9'
.tran 1n {16/fclk+190n} 0 {sim_tmax}
.save v(clk) v(rst_n) v(q) i(vsup) v(vcm) v(xdut.vo) v(xdut.p1) v(clk_r) v(rst_r) v(q_r) v(vcm_r) v(xref.vo) v(xref.p1) v(vin_s) v(vref_s) i(vin)
.control
set num_threads=1
option reltol=$&sim_reltol chgtol=$&sim_chgtol
run
set wr_singlescale
set wr_vecnames
wrdata pin_source.txt v(clk) v(rst_n) v(q) v(vcm) v(xdut.vo) v(xdut.p1) v(clk_r) v(rst_r) v(q_r) v(vcm_r) v(xref.vo) v(xref.p1) v(vin_s) v(vref_s)
quit
.endc
.end
