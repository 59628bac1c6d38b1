int_step: a 0.3 V integrator step each way, settling to 0.1 %
* clkgen, sw, core and the comparator's load (bench/loop_bench.inc), with q
* driven by the bench. Clock 0 reset; clock 1: V_in = V_REF, q = 0, a +0.3 V
* step; reset from the middle of clock 2 to the middle of clock 3 while V_in
* goes to 0 and q to 1; clock 3: a -0.3 V step, the case where the DAC's edge
* kicks sum the most (design-review finding R6). scripts/measure.py settle
* times each phase 2 from p2d rising to the last exit from +/- 0.1 % of the
* step around vo at p2 falling.
.include ../spice/inuso_bias.spice
.include ../spice/inuso_clkgen.spice
.include ../spice/inuso_sw.spice
.include ../spice/inuso_core.spice
.include ../spice/inuso_comp.spice
.include loop_bench.inc
.param vdd=1.8 vref=1.2 vcm=0.9 ibias=10u fclk=5meg
* V_in and q change in phase 1 of clock 2 (after phase 2 of clock 1 has ended)
VIN vin_s 0 PWL(0 {vref} {2/fclk+110n} {vref} {2/fclk+111n} 0)
* rst_n is released in the middle of phase 1 (100 ns after the rising clk
* edge, after phase 2 of the clock before has ended), so that the first
* phase 2 after release is whole: released on the rising clk edge, as the
* calibration logic does, the sum switch would close inside that phase 2.
VRST rst_s 0 PWL(0 0 {1/fclk+100n} 0 {1/fclk+101n} {vdd} {2/fclk+100n} {vdd} {2/fclk+101n} 0 {3/fclk+100n} 0 {3/fclk+101n} {vdd})
VQ q_s 0 PWL(0 0 {2/fclk+110n} 0 {2/fclk+111n} {vdd})
VCAL cal_s 0 0
VSWP swap_s 0 0
VT0 t0_s 0 0
VT1 t1_s 0 0
VT2 t2_s 0 0
VT3 t3_s 0 0
VT4 t4_s 0 0
* The operating point starts with vo and sum at vcm, as cal_mc's does: without
* it the amplifier sits at a rail there, and its recovery in the reset clock
* kicks the trim reference for some 3 us, so one reset clock would not do.
.ic v(vo)={vcm} v(sum)={vcm}
.save v(vo) v(p2) v(p2d)
* maximum step 0.1 ns: the phases' edges take about 0.3 ns; with 0.5 ns the
* solver stepped across p2's falling edge in one step and its trapezoidal
* ringing put a 3 mV kick into the value of vo read at that edge. accurate = 1
* gives the reference of make long-setting (0.02 ns, reltol 1e-4, chgtol 1e-16).
.param accurate=0
* KLU: the same settling times at 15 % less CPU (tt and ss_hot)
.option klu
.csparam sim_reltol={accurate ? 1e-4 : 1e-3}
.csparam sim_chgtol={accurate ? 1e-16 : 1e-14}
.tran 0.1n {4/fclk+80n} 0 {accurate ? 0.02n : 0.1n}
.control
set num_threads=1
option reltol=$&sim_reltol chgtol=$&sim_chgtol
run
set wr_singlescale
set wr_vecnames
wrdata int_vo.txt v(p2) v(p2d) v(vo)
* quit here: in batch mode ngspice would otherwise run the analysis again
quit
.endc
.end
