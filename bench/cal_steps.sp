cal_steps: the integrator's step in normal and calibration modes, and at trim codes +15 and -16
* The loop of bench/loop_bench.inc with q driven by the bench, V_in = V_REF/2,
* q alternating 0, 1 from clock 4 on. Each figure is vo's movement over two
* step pairs, which is (C_s/C_i) x 4 x 2 (V_eff - V_REF/2) = V_eff - V_REF/2
* at C_s/C_i = 1/4; a pair starts and ends at the same vo, so the amplifier's
* finite gain drops out.
*   clocks 0-2    reset; 3-4 settle
*   clocks 5-8    normal mode, code 0 (read at 5 and 9)
*   clocks 9-12   calibration mode, swap = 0: C_sa takes vref in phase 1
*   clocks 13-16  calibration mode, swap = 1
*   clock 17      back to normal mode; the code goes to +15 after the read
*   clocks 18-21  normal mode, code +15
*   clock 22      the code goes to -16 after the read
*   clocks 23-26  normal mode, code -16
* vo is read in phase 1, 130 ns after the rising clk edge. cal and swap change
* 5 ns after the rising clk edge, as the calibration logic drives them. A code
* change moves vo at once by the offset step (sum is held by C_i), so it comes
* after a read, and the step it lands in is not measured.
* The operating point starts with vo and sum at vcm (.ic). Without it, the
* reset switch is open at the operating point, the amplifier sits at a rail,
* and its recovery at the first reset clock kicks the trim reference, which
* then drifts for some 3 us and moves each figure by up to 0.1 mV.
.include ../spice/inuso_bias.spice
.include ../spice/inuso_clkgen.spice
.include ../spice/inuso_sw.spice
.include ../spice/inuso_core.spice
.include ../spice/inuso_comp.spice
.include loop_bench.inc
.param vdd=1.8 vref=1.2 vcm=0.9 ibias=10u fclk=5meg
VIN vin_s 0 {vref/2}
VRST rst_s 0 PWL(0 0 {3/fclk+2n} 0 {3/fclk+3n} {vdd})
VQ q_s 0 PULSE(0 {vdd} {4/fclk+110n} 1n 1n {1/fclk-1n} {2/fclk})
VCAL cal_s 0 PWL(0 0 {9/fclk+5n} 0 {9/fclk+6n} {vdd} {17/fclk+5n} {vdd} {17/fclk+6n} 0)
VSWP swap_s 0 PWL(0 0 {13/fclk+5n} 0 {13/fclk+6n} {vdd} {17/fclk+5n} {vdd} {17/fclk+6n} 0)
VT0 t0_s 0 PWL(0 0 {17/fclk+150n} 0 {17/fclk+151n} {vdd} {22/fclk+150n} {vdd} {22/fclk+151n} 0)
VT1 t1_s 0 PWL(0 0 {17/fclk+150n} 0 {17/fclk+151n} {vdd} {22/fclk+150n} {vdd} {22/fclk+151n} 0)
VT2 t2_s 0 PWL(0 0 {17/fclk+150n} 0 {17/fclk+151n} {vdd} {22/fclk+150n} {vdd} {22/fclk+151n} 0)
VT3 t3_s 0 PWL(0 0 {17/fclk+150n} 0 {17/fclk+151n} {vdd} {22/fclk+150n} {vdd} {22/fclk+151n} 0)
VT4 t4_s 0 PWL(0 0 {22/fclk+150n} 0 {22/fclk+151n} {vdd})
.ic v(vo)={vcm} v(sum)={vcm}
.save v(vo) v(xsw.la) v(xsw.lb)
* maximum step 0.1 ns: the switches' 0.3 ns edges must be resolved, or the
* solver's ringing across an edge moves the charge that the capacitors keep
* when they open. reltol 1e-4 and chgtol 1e-16 C: the figures are fractions
* of a mV, a charge of 0.1 fC on C_s.
.option reltol=1e-4 chgtol=1e-16
.tran 0.1n {27/fclk+140n} 0 0.1n
.meas tran v5 find v(vo) at={5/fclk+130n}
.meas tran v9 find v(vo) at={9/fclk+130n}
.meas tran v13 find v(vo) at={13/fclk+130n}
.meas tran v17 find v(vo) at={17/fclk+130n}
.meas tran v18 find v(vo) at={18/fclk+130n}
.meas tran v22 find v(vo) at={22/fclk+130n}
.meas tran v23 find v(vo) at={23/fclk+130n}
.meas tran v27 find v(vo) at={27/fclk+130n}
* V_eff - V_REF/2 in mV
.meas tran veff_norm_mv param='(v9-v5)*1e3'
.meas tran veff_cal0_mv param='(v13-v9)*1e3'
.meas tran veff_cal1_mv param='(v17-v13)*1e3'
.meas tran cal_minus_norm_mv param='(veff_cal0_mv+veff_cal1_mv)/2-veff_norm_mv'
.meas tran mode_diff_mv param='abs(cal_minus_norm_mv)'
.meas tran halves_mv param='(veff_cal0_mv-veff_cal1_mv)/2'
.meas tran trim_p15_mv param='(v22-v18)*1e3-veff_norm_mv'
.meas tran trim_m16_mv param='(v27-v23)*1e3-veff_norm_mv'
.meas tran trim_slope_mv param='(trim_p15_mv-trim_m16_mv)/31'
* the left plates in phase 1 of calibration mode: the half that swap names
* holds vref, the other ground
.meas tran la_cal0_v find v(xsw.la) at={10/fclk+130n}
.meas tran lb_cal0_v find v(xsw.lb) at={10/fclk+130n}
.meas tran la_cal1_v find v(xsw.la) at={14/fclk+130n}
.meas tran lb_cal1_v find v(xsw.lb) at={14/fclk+130n}
.control
set num_threads=1
run
* quit here: in batch mode ngspice would otherwise run the analysis again
quit
.endc
.end
