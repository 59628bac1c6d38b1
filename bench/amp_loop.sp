amp_loop: stability of the integrator loop (phase 2) and of the reset loop
* Two copies of inuso_core (trim code 0), each with its own inuso_bias, supply
* resistor and vcm source, each loop broken at the amplifier's output by a
* Tian probe: a 0 V source VPx in series (+ on the load side) and a current
* source IPx into the driver side. Two ac runs (voltage injection, then
* current injection) give T_v = -V(driver)/V(load) and
* T_i = I(into driver)/I(into load); the loop gain is
* T = (T_v*T_i - 1)/(T_v + T_i + 2) (Middlebrook's double injection, Tian's
* form), positive at low frequency for negative feedback; PM = 180 + phase(T)
* where |T| = 1.
* Phase-2 loop (A): C_i = 8 MIM units from out to inn (bottom plates on out);
* C_s = 2 MIM units from inn through the sum switch and, on the DAC side,
* inuso_sw's vref pfet to vref through 100 Ohm; the comparator's input on
* out (nfet gate W/L = 4/0.5, as its preamp pair) and 10 fF of wire. Reset loop (B): out tied to inn through the reset
* switch, C_i shorted by it, C_s off (the sum switch is open in reset).
* The sum and reset switches are inuso_sw's devices (nfets of W/L = 1/0.15)
* with their gates held at vcm + 0.85 VDD, where the bootstraps hold them
* (vcm + 1.5 V at tt in sw_ron's decode run).
* DC fixture: a 1 GOhm resistor from out to inn closes loop A for DC only
* (its pole-zero sits near 100 Hz, far below the crossover).
* Prints pm_deg, ugf_mhz (loop A's crossover, beta*UGB), gm_db (gain margin)
* and pm_reset_deg, ugf_reset_mhz, gm_reset_db.
.include ../spice/inuso_bias.spice
.include ../spice/inuso_core.spice
* ---- loop A: phase 2 ----
VDDA vddas 0 {vdd}
RVDDA vddas vdda 1
IBA vdda ibiasa {ibias}
XBA ibiasa vbna vdda 0 inuso_bias
VCMA vcmas 0 {vcm}
RCMA vcmas inpa 1k
XCA inpa suma outa 0 0 0 0 0 vbna vdda 0 inuso_core
* Tian probe: driver side outa, load side oxa
VPA oxa outa DC 0 AC 1
IPA 0 outa DC 0 AC 0
* C_i: 8 units, top plate on sum, bottom plate on vo
XCIA1 suma oxa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCIA2 suma oxa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCIA3 suma oxa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCIA4 suma oxa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCIA5 suma oxa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCIA6 suma oxa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCIA7 suma oxa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCIA8 suma oxa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
* DC-only feedback (fixture)
RDCA oxa suma 1e9
* sum switch (gate boosted to vcm + 0.85 VDD through 50 Ohm), then C_s (2 units,
* top plates on the switch side, bottom plates on the DAC side)
VBSTA bsta0 0 {vcm+0.85*vdd}
RBSTA bsta0 bsta 50
XSSA suma bsta csa 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCSA1 csa dacaa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCSA2 csa dacaa sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
* DAC side as in phase 2 with q = 1: inuso_sw's vref pfet (W = 6, gate at
* 0, n-well on vref) to vref through its 100 Ohm source
XDACA dacaa 0 dacar dacar sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
VDACA daca0 0 {vref}
RDACA daca0 dacar 100
* comparator input on vo: nfet gate W/L = 4/0.5 and 10 fF of wire
XLA vssa oxa vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VSSA vssa 0 0
CWLA oxa 0 10f
* ---- loop B: reset ----
VDDB vddbs 0 {vdd}
RVDDB vddbs vddb 1
IBB vddb ibiasb {ibias}
XBB ibiasb vbnb vddb 0 inuso_bias
VCMB vcmbs 0 {vcm}
RCMB vcmbs inpb 1k
XCB inpb sumb outb 0 0 0 0 0 vbnb vddb 0 inuso_core
VPB oxb outb DC 0 AC 1
IPB 0 outb DC 0 AC 0
XCIB1 sumb oxb sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCIB2 sumb oxb sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCIB3 sumb oxb sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCIB4 sumb oxb sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCIB5 sumb oxb sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCIB6 sumb oxb sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCIB7 sumb oxb sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCIB8 sumb oxb sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
* reset switch across C_i (gate boosted as the sum switch's)
VBSTB bstb0 0 {vcm+0.85*vdd}
RBSTB bstb0 bstb 50
XSRB oxb bstb sumb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLB vssb oxb vssb vssb sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VSSB vssb 0 0
CWLB oxb 0 10f
.control
set num_threads=1
save outa oxa outb oxb vpa#branch vpb#branch
* run 1: voltage injection
ac dec 40 1k 10g
* run 2: current injection
alter @vpa[acmag] = 0
alter @vpb[acmag] = 0
alter @ipa[acmag] = 1
alter @ipb[acmag] = 1
ac dec 40 1k 10g
* i(vpx) flows from the load side (+) through the probe to the driver side:
* current into the load = -i(vpx); into the driver = 1 + i(vpx)
let tva = -ac1.v(outa)/ac1.v(oxa)
let tia = (1 + vpa#branch)/(-vpa#branch)
let ta = (tva*tia - 1)/(tva + tia + 2)
let tvb = -ac1.v(outb)/ac1.v(oxb)
let tib = (1 + vpb#branch)/(-vpb#branch)
let tb = (tvb*tib - 1)/(tvb + tib + 2)
let tadb = db(ta)
let taph = 180/pi*cph(ta)
let tbdb = db(tb)
let tbph = 180/pi*cph(tb)
meas ac ugfa when tadb=0 fall=1
meas ac pha find taph at=ugfa
meas ac ugfb when tbdb=0 fall=1
meas ac phb find tbph at=ugfb
meas ac f180a when taph=-180 fall=1
meas ac gma find tadb at=f180a
meas ac f180b when tbph=-180 fall=1
meas ac gmb find tbdb at=f180b
let pm_deg = 180 + pha
let ugf_mhz = ugfa/1e6
let pm_reset_deg = 180 + phb
let ugf_reset_mhz = ugfb/1e6
let gm_db = -gma
let gm_reset_db = -gmb
print pm_deg ugf_mhz gm_db pm_reset_deg ugf_reset_mhz gm_reset_db
* loop A's gain for doc/plots (scripts/plot_amp_loop.py)
set wr_singlescale
set wr_vecnames
wrdata amp_loop_t.txt tadb taph
.endc
.end
