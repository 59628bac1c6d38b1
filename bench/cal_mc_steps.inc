* cal_mc's transient: the loop of bench/loop_bench.inc with q driven by the
* bench, V_in = V_REF/2. scripts/cal_mc.py includes it after the kit's models,
* the cells, the loop (loop_bench.inc with the core's line moved behind the
* bias, so that its mismatch is drawn as in the table's run), tmax, settle
* (an odd number of clocks, also set as $settle for .control) and the
* integration setting. vo is read in phase 1 of every clock, 130 ns after the
* rising clk edge; the measured steps begin after the settling clocks (S):
*   clock 0           reset
*   clocks 1-S        settling, normal mode, code 0, q = 0 then 1 in turn
*   clocks S+1, S+2   normal mode, code 0, q = 1 then 0
*   clocks S+3, S+4   calibration mode, q = 1 with swap = 0, then q = 0 with swap = 1
*   clock S+5         code 0 -> +15 after the read; the step carries the jump, unused
*   clock S+6         normal mode, code +15, q = 0
* The bias line and the trim reference still move in the first clocks after
* reset (at ss_cold most), so a pair read there is off its settled value by
* up to 0.1 mV. Each vo step also kicks the bias line through the second
* stage's sink (about 1 mV at ss_cold, recovering over a clock), so a pair
* reads its settled value only after a step of the other sign.
* Code -16 is not stepped: its jump would cost two more clocks, and the two
* halves of the table scale alike: the transient's step over the table's, at
* +15 against -16, differed by at most 0.12 % in the mean at each corner (the
* earlier nine-clock cal_mc, 128 samples, extracted core).
VIN vin_s 0 {vref/2}

* rst_n rises in the middle of phase 1 of clock 1, after phase 2 of clock 0
* has ended, so that the first phase 2 after reset is whole. The reset clock
* also takes the vcm switch through its first cycle, whose boost capacitor
* was fully charged by the operating point and would kick rp more than later.
VRST rst_s 0 PWL(0 0 {1/fclk+100n} 0 {1/fclk+101n} {vdd})

* q = 1 in even clocks, set on the falling clk edge (in phase 1), where the
* solver already takes fine steps
VQ q_s 0 PULSE(0 {vdd} {2/fclk+100n} 1n 1n {1/fclk-1n} {2/fclk})

* cal and swap change 2 ns after the rising clk edge, as the calibration
* logic drives them: in the tail of the phase 2 before, where the left
* plates decode only p2d and q
VCAL cal_s 0 PWL(0 0 {(settle+3)/fclk+2n} 0 {(settle+3)/fclk+3n} {vdd} {(settle+5)/fclk+2n} {vdd} {(settle+5)/fclk+3n} 0)
VSWP swap_s 0 PWL(0 0 {(settle+4)/fclk+2n} 0 {(settle+4)/fclk+3n} {vdd} {(settle+5)/fclk+2n} {vdd} {(settle+5)/fclk+3n} 0)

* trim4..0: 00000, then 01111 (+15) from clock S+5. A code change moves vo at
* once by the offset step (sum is held by C_i), so it comes after that
* clock's read, and the step it lands in is not measured.
VT0 t0_s 0 PWL(0 0 {(settle+5)/fclk+150n} 0 {(settle+5)/fclk+151n} {vdd})
VT1 t1_s 0 PWL(0 0 {(settle+5)/fclk+150n} 0 {(settle+5)/fclk+151n} {vdd})
VT2 t2_s 0 PWL(0 0 {(settle+5)/fclk+150n} 0 {(settle+5)/fclk+151n} {vdd})
VT3 t3_s 0 PWL(0 0 {(settle+5)/fclk+150n} 0 {(settle+5)/fclk+151n} {vdd})
VT4 t4_s 0 0

* end of the reset clock: the integration setting is loose before it and
* tight from clock 1 on. Even in the reset clock, reltol 1e-3 moved ff_hot's
* +15 step by 0.042 mV; loose settling clocks left their errors in the slow
* nodes, and the unused step's errors carried into the next measured step at
* ff_hot (0.036 mV), so both stay tight (design notes).
VRESET reset_done 0 PWL(0 0 {1/fclk} 0 {1/fclk+1n} 1)
VPERIOD period 0 {1/fclk}

* The operating point starts with vo and sum at vcm. Without it, the reset
* switch is open at the operating point and the amplifier sits at a rail; its
* recovery in the first reset clock kicks the trim reference (vbpt) by about
* 60 mV, which then settles for some 3 us and moves each step by up to 0.1 mV.
.ic v(vo)={vcm} v(sum)={vcm}
.save v(vo) v(reset_done) v(period)
.tran {tmax} {(settle+7)/fclk+131n} 0 {tmax}

.control
set num_threads=1
option $loose
stop when v(reset_done) > 0.5
run
delete all
option $tight
resume

* vo in phase 1 of clocks 1 to S+7, 130 ns after the rising clk edge
let clock = 1
let last = $settle + 7
while clock <= last
  let instant = clock*v(period)[0] + 130e-9
  meas tran vo_clock$&clock find v(vo) at=$&instant
  let clock = clock + 1
end

* this sample's capacitors; the bias block's are the first draws of the
* sample, which the table's run must repeat
let c_sa = @c.xsw.xcsa.c1[capacitance]
let c_sb = @c.xsw.xcsb.c1[capacitance]
let c_i = @c.xsw.xci1.c1[capacitance] + @c.xsw.xci2.c1[capacitance] + @c.xsw.xci3.c1[capacitance] + @c.xsw.xci4.c1[capacitance] + @c.xsw.xci5.c1[capacitance] + @c.xsw.xci6.c1[capacitance] + @c.xsw.xci7.c1[capacitance] + @c.xsw.xci8.c1[capacitance]
print c_sa c_sb c_i
print @c.xbias.xcf1.c1[capacitance] @c.xbias.xcf2.c1[capacitance]

* quit here: in batch mode ngspice would otherwise run the analysis again
quit
.endc
