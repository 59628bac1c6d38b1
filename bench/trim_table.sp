trim_table: the trim DAC's table through the amplifier in unity feedback
* inuso_core with inuso_bias; out tied to inn, inp at vcm through 1 kOhm.
* The trim bits come from sources through 50 Ohm (0 / vdd levels). The code
* c (two's complement of trim4..trim0, trim4 the sign) is stepped over all
* 32 values inside .control by altering the bit sources; a run keeps its
* mismatch across alter. V_os = V(inn) - V(inp); a positive code must raise
* it by about 0.5 mV a code (design review R1: the signed slope; R4: step,
* reach and DNL).
* Prints: os_mv (V_os at code 0), slope_mv (least-squares mV per code,
* signed), step_min_mv, step_max_mv, dnl_max (worst |step/mean step - 1|,
* the -1 to 0 carry included), reach_neg_mv (c = -16) and reach_pos_mv
* (c = +15), both relative to code 0, and os_m16 .. os_p15 (mV, absolute).
.include ../spice/inuso_bias.spice
.include ../spice/inuso_core.spice
* supply through 1 Ohm
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
* bias current from vdd
IB vdd ibias {ibias}
XB ibias vbn vdd 0 inuso_bias
* vcm through 1 kOhm
VCM vcms 0 {vcm}
RCM vcms inp 1k
* amplifier in unity feedback (out = inn)
XC inp out out t0 t1 t2 t3 t4 vbn vdd 0 inuso_core
* trim bits through 50 Ohm; altered in .control
VT0 t0s 0 0
RT0 t0s t0 50
VT1 t1s 0 0
RT1 t1s t1 50
VT2 t2s 0 0
RT2 t2s t2 50
VT3 t3s 0 0
RT3 t3s t3 50
VT4 t4s 0 0
RT4 t4s t4 50
.control
set num_threads=1
save out inp vdds
op
* the logic high level is the supply source's own value; the tables live
* in the const plot, which each new op leaves visible
set vhis = "$&v(vdds)"
setplot const
let vhi = $vhis
let osv = vector(32)
let cv = vector(32) - 16
let idx = 0
while idx < 32
  let c = idx - 16
  let u = c + 16
  * offset binary u = c + 16; trim4 = NOT u4, trim3..0 = u3..0
  let b4 = 1 - floor(u/16)
  let b3 = floor(u/8) - 2*floor(u/16)
  let b2 = floor(u/4) - 2*floor(u/8)
  let b1 = floor(u/2) - 2*floor(u/4)
  let b0 = u - 2*floor(u/2)
  let v0 = b0*vhi
  let v1 = b1*vhi
  let v2 = b2*vhi
  let v3 = b3*vhi
  let v4 = b4*vhi
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  alter vt4 dc = $&v4
  op
  let osnow = 1000*(v(out) - v(inp))
  set osstr = "$&osnow"
  setplot const
  let osv[idx] = $osstr
  let idx = idx + 1
end
let os0 = osv[16]
let os_mv = os0
let n = 32
let cm = mean(cv)
let om = mean(osv)
let slope_mv = mean((cv - cm)*(osv - om))/mean((cv - cm)*(cv - cm))
let steps = vector(31)
let k = 0
while k < 31
  let steps[k] = osv[k+1] - osv[k]
  let k = k + 1
end
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let mstep = (osv[31] - osv[0])/31
let dnl_max = vecmax(abs(steps/mstep - 1))
let reach_neg_mv = osv[0] - os0
let reach_pos_mv = osv[31] - os0
print os_mv slope_mv step_min_mv step_max_mv dnl_max reach_neg_mv reach_pos_mv
let k = 0
while k < 32
  let cc = k - 16
  let val = osv[k]
  if cc < 0
    let ca = -cc
    echo "os_m$&ca = $&val"
  else
    echo "os_p$&cc = $&val"
  end
  let k = k + 1
end
* the table for doc/plots (scripts/plot_trim_table.py)
setplot new
let code = const.cv
let offset_mv = const.osv
setscale code
set wr_singlescale
set wr_vecnames
wrdata trim_table.txt offset_mv
.endc
.end
