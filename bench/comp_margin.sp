comp_margin: inuso_bias + inuso_clkgen + inuso_comp, decisions and timing margins
* vcm ({vcm}) through 1 kohm; vo through 3 kohm from a source at vcm + d_k,
* where d_k changes 5 ns after each rising clk edge (long before the strobe,
* D later) and runs +1 -1 -1 +1 +300 -1 -300 +1 +10 -1 -10 +1 +1 mV over
* clocks k = 0..12: each 1 mV decision follows one of each sign or a large
* overdrive of the other sign (memory and hysteresis). The decision of clock
* k is read on q at 40 ns after the next rising clk edge (after the falling
* p1 edge that takes it, before the next one). rst_n (50 ohm, 1 ns edges)
* is low until 10 ns, and again for 30 ns in clock 13, when q must be 0.
* The comparator has its own supply through 1 ohm; clkgen, bias and the
* phase loads (one 50 fF load inverter per phase output) the bench's.
* Figures:
*   resolve_errors  wrong decisions at +/-1 mV (decision_errors: all clocks)
*   margin_ns   least time, over the clocks, from the SR stage's decision
*               being valid (its output settled, or the latch fired when
*               the held value does not change) to the falling p1 edge
*               that the flip-flop takes it on (review finding R8)
*   hold_ns     least time from that p1 edge to the next change that the
*               SR stage's output could make (the next strobe's firing)
*   q_setup_ns  least time from a change of q to the next rising p2d
*   kick_mv     largest |v(vcm pin) - vcm source| at the falling p1 edges
*   kick_vo_mv  the same on vo
*   clear_ok    1 when rst_n low cleared q (q was 1 before)
*   idd_ua      the comparator's average supply current over 10 clocks
.include ../spice/inuso_bias.spice
.include ../spice/inuso_clkgen.spice
.include ../spice/inuso_comp.spice
.param vdd=1.8 vref=1.2 vcm=0.9 ibias=10e-6 fclk=5e6

VDD vdds 0 {vdd}
RDD vdds vdd 1
VDDK vddks 0 {vdd}
RDDK vddks vddk 1
IB vdd ibias {ibias}
XB ibias vbn vdd 0 inuso_bias

* clk: first rising edge at 20 ns, 1 ns edges, 50 ohm
VCLK clks 0 PULSE(0 {vdd} 20n 1n 1n {0.5/fclk-1n} {1/fclk})
RCLK clks clk 50
* rst_n: released at 10 ns; low again from 2680 to 2710 ns (clock 13)
VRST rsts 0 PWL(0 0 10n 0 11n {vdd} 2680n {vdd} 2681n 0 2710n 0 2711n {vdd})
RRST rsts rst_n 50

* vcm through 1 kohm, vo through 3 kohm (edges 1 ns, 5 ns after clk rises)
VCM vcms 0 {vcm}
RCM vcms vcmp 1k
VVO vos 0 PWL(0 {vcm+1e-3}
+ 225n {vcm+1e-3} 226n {vcm-1e-3}
+ 425n {vcm-1e-3} 426n {vcm-1e-3}
+ 625n {vcm-1e-3} 626n {vcm+1e-3}
+ 825n {vcm+1e-3} 826n {vcm+300e-3}
+ 1025n {vcm+300e-3} 1026n {vcm-1e-3}
+ 1225n {vcm-1e-3} 1226n {vcm-300e-3}
+ 1425n {vcm-300e-3} 1426n {vcm+1e-3}
+ 1625n {vcm+1e-3} 1626n {vcm+10e-3}
+ 1825n {vcm+10e-3} 1826n {vcm-1e-3}
+ 2025n {vcm-1e-3} 2026n {vcm-10e-3}
+ 2225n {vcm-10e-3} 2226n {vcm+1e-3}
+ 2425n {vcm+1e-3} 2426n {vcm+1e-3})
RVO vos vop 3k
* wire on the vo and vcm pins
CVO vop 0 10f
CCM vcmp 0 10f

XG clk vbn p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 inuso_clkgen
XC vop vcmp p1 p1b clk rst_n q vbn vddk 0 inuso_comp

* phase loads: one inverter of about 50 fF of gate per output
XL1N l1 p1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1P l1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2N l2 p1b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2P l2 p1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3N l3 p1d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3P l3 p1d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4N l4 p1db 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4P l4 p1db vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5N l5 p2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL5P l5 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL6N l6 p2b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL6P l6 p2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL7N l7 p2d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL7P l7 p2d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL8N l8 p2db 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL8P l8 p2db vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
CL1 l1 0 5f
CL2 l2 0 5f
CL3 l3 0 5f
CL4 l4 0 5f
CL5 l5 0 5f
CL6 l6 0 5f
CL7 l7 0 5f
CL8 l8 0 5f
* q's load: the switch network's logic and the calibration logic, about
* 20 fF of gate (an inverter Wn 1/0.5, Wp 2/0.5 on the bench supply)
XLQN lq q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLQP lq q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CLQ lq 0 5f

* KLU: the same figures at 11 % less CPU (sf_cold)
.option klu
.control
set num_threads=1
save clk p1 p2d q vcmp vcms vop vos vdds xc.oa xc.ob xc.d i(vddk)
tran 50p 2760n
let vv = v(vdds)[0]
let vh = 0.5*vv
let per = 200e-9
let t0 = 20e-9
* d_k in mV, clocks 0..12
let dk = vector(13)
let dk[0] = 1
let dk[1] = -1
let dk[2] = -1
let dk[3] = 1
let dk[4] = 300
let dk[5] = -1
let dk[6] = -300
let dk[7] = 1
let dk[8] = 10
let dk[9] = -1
let dk[10] = -10
let dk[11] = 1
let dk[12] = 1
let nclk = 13
let fails = 0
let resolve_errors = 0
let decision_errors = 0
let margin_ns = 1e6
let hold_ns = 1e6
let q_setup_ns = 1e6
let kick_mv = 0
let kick_vo_mv = 0
let qprev = 0
* the kick left on each input pin
let kcv = v(vcmp) - v(vcms)
let kvv = v(vop) - v(vos)
let osum = v(xc.oa) + v(xc.ob)
let k = 0
while k lt nclk
  let tk = t0 + k*per
  * the falling p1 edge of clock k (after the falling clk edge)
  let tdv = tk + 0.5*per
  let tp1f = -1
  meas tran tp1f when v(p1)=$&vh fall=1 td=$&tdv > /dev/null
  * the latch firing in clock k: oa + ob rises through vdd/2 once a strobe
  * (both are low between strobes, one goes high)
  let tdv = tk
  let tfire = -1
  meas tran tfire when osum=$&vh rise=1 td=$&tdv > /dev/null
  * the next firing (clock k+1), for the hold side
  let tdv = tk + per
  let tnext = -1
  meas tran tnext when osum=$&vh rise=1 td=$&tdv > /dev/null
  * the SR output's change in clock k, if it changed between just before
  * the firing and the falling p1 edge (searched only then, so it exists)
  let tdv = tfire - 1e-9
  let dbef = 0
  meas tran dbef find v(xc.d) at=$&tdv > /dev/null
  let daft = 0
  meas tran daft find v(xc.d) at=$&tp1f > /dev/null
  let tvalid = tfire
  if (dbef gt vh) ne (daft gt vh)
    let tsr = -1
    meas tran tsr when v(xc.d)=$&vh cross=1 td=$&tdv > /dev/null
    if tsr gt tvalid
      let tvalid = tsr
    end
  end
  * the rising p2d edge after the falling p1 edge
  let tdv = tp1f
  let tp2dr = -1
  meas tran tp2dr when v(p2d)=$&vh rise=1 td=$&tdv > /dev/null
  * q read 40 ns after the next rising clk edge
  let tdv = tk + per + 40e-9
  let qv = -1
  meas tran qv find v(q) at=$&tdv > /dev/null
  let kc = 0
  meas tran kc find kcv at=$&tp1f > /dev/null
  let kv = 0
  meas tran kv find kvv at=$&tp1f > /dev/null
  if (tp1f lt 0) | (tfire lt 0) | (tnext lt 0) | (tp2dr lt 0) | (qv lt 0)
    echo "comp_margin: clock $&k: a needed event was not found"
    let fails = fails + 1
  end
  let dd = dk[k]
  let want = dd gt 0
  let got = qv gt vh
  if want ne got
    let decision_errors = decision_errors + 1
    if abs(dd) lt 1.5
      let resolve_errors = resolve_errors + 1
    end
    echo "comp_margin: clock $&k: d = $&dd mV, q = $&got"
  end
  let m = (tp1f - tvalid)*1e9
  if m lt margin_ns
    let margin_ns = m
  end
  let h = (tnext - tp1f)*1e9
  if h lt hold_ns
    let hold_ns = h
  end
  * q setup: only where q changed after this p1 edge (before the next one)
  if got ne qprev
    let tdv = tp1f - 2e-9
    let tq = -1
    meas tran tq when v(q)=$&vh cross=1 td=$&tdv > /dev/null
    if (tq lt 0) | (tq gt tp2dr)
      echo "comp_margin: clock $&k: q changed after p2d rose"
      let q_setup_ns = -1
    else
      let s = (tp2dr - tq)*1e9
      if s lt q_setup_ns
        let q_setup_ns = s
      end
    end
  end
  let qprev = got
  if abs(kc)*1e3 gt kick_mv
    let kick_mv = abs(kc)*1e3
  end
  if abs(kv)*1e3 gt kick_vo_mv
    let kick_vo_mv = abs(kv)*1e3
  end
  let k = k + 1
end
* the clear: q was 1 after clock 12 (d = +1 mV); rst_n low from 2680 ns
let qa = -1
meas tran qa find v(q) at=2675n > /dev/null
let qc = -1
meas tran qc find v(q) at=2705n > /dev/null
let clear_ok = (qa gt vh) & (qc lt 0.1*vv)
let iavg = 0
meas tran iavg avg i(vddk) from=220n to=2220n > /dev/null
let idd_ua = -iavg*1e6
if fails gt 0
  echo "comp_margin: $&fails clocks with missing events; figures are invalid"
  let resolve_errors = 99
  let margin_ns = -1
end
if q_setup_ns gt 1e5
  echo "comp_margin: q never changed"
  let q_setup_ns = -1
end
print resolve_errors decision_errors margin_ns hold_ns q_setup_ns kick_mv kick_vo_mv clear_ok idd_ua
.endc
.end
