* cal_mc's trim table: the core's input offset V(vo) - V(vcm) at each of the
* 32 codes from DC operating points, and the amplifier's DC gain at code 0.
* scripts/cal_mc.py includes it after the kit's models and the cells.
* ngspice draws each device's mismatch in instance order, so bias and core
* stand first here and in the transient's netlist: both runs hold the same
* sample of them.
XBIAS ibias vbn vdd 0 inuso_bias
XCORE vcm sum vo trim0 trim1 trim2 trim3 trim4 vbn vdd 0 inuso_core

* The loop at DC: the reset switch device closes it from vo to sum, its gate
* where the bootstrap puts it (vo + 0.9 VDD); the sum switch device stands
* open on sum with rp at vcm. Else only gates and capacitors load vo and sum.
* VFB (0 V) opens the loop for the gain: d V(sum)/d V_FB = -1/(1 + A).
VFB vo fb 0
XMRST sum grst fb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
VGRST grst 0 {vcm+0.9*vdd}
XMSUM vcm 0 sum 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply, bias and vcm through their impedances
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
IB vsup ibias {ibias}
VCM vcm_s 0 {vcm}
RCM vcm_s vcm 1k

* trim bits through 50 Ohm, altered in .control
VT0 t0_s 0 0
RT0 t0_s trim0 50
VT1 t1_s 0 0
RT1 t1_s trim1 50
VT2 t2_s 0 0
RT2 t2_s trim2 50
VT3 t3_s 0 0
RT3 t3_s trim3 50
VT4 t4_s 0 0
RT4 t4_s trim4 50

* Each op starts afresh, and a direct solve of the loop at DC never
* converges: go straight to gmin stepping, which takes about 30 % fewer
* iterations over the 33 points.
.option noopiter

.control
set num_threads=1
save vo vcm vsup
op

* the logic high level is the supply source's own value; each new op leaves
* the const plot visible, where the loop's variables live
set vhis = "$&v(vsup)"
setplot const
let vhi = $vhis

* codes -16 .. 15 as u = c + 16: trim4 = NOT u4, trim3..0 = u3..0
let u = 0
while u < 32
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
  let offset = v(vo) - v(vcm)
  set offsets = "$&offset"
  setplot const
  echo "table_u$&u = $offsets"
  let u = u + 1
end

* the amplifier's DC gain at code 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
save all
tf v(sum) vfb
let loop_back = transfer_function
print loop_back

* the bias block's capacitors: the first draws of the sample, which the
* transient's run must repeat
print @c.xbias.xcf1.c1[capacitance] @c.xbias.xcf2.c1[capacitance]
quit
.endc
