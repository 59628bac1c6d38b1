amp_gain: low-frequency open-loop gain of the integrator amplifier
* inuso_core (trim code 0) with inuso_bias; inp at vcm through 1 kOhm, with
* the ac drive in series. DC fixture: a 1 GOhm resistor from out to inn and
* 1 F from inn to ground close the loop for DC only (corner near 1e-10 Hz),
* so the amplifier sits at its own operating point (out = V(inp) + V_os) while
* inn is an ac ground from far below 1 Hz.
* Load on out: the phase-2 load (C_i = 8 MIM units to inn, C_s = 2 units
* through the sum switch and the vref switch to vref, the comparator's
* input gate W/L = 4/0.5 and 10 fF of wire).
* Prints gain_db (|v(out)/v(inp)| at 1 Hz) and f3db_hz, and ugb_mhz (open
* loop) where gain_db is positive.
.include ../spice/inuso_bias.spice
.include ../spice/inuso_core.spice
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
IB vdd ibias {ibias}
XB ibias vbn vdd 0 inuso_bias
VCM vcms 0 DC {vcm} AC 1
RCM vcms inp 1k
XC inp inn out 0 0 0 0 0 vbn vdd 0 inuso_core
* DC-only feedback (fixture)
RF out inn 1e9
CF inn 0 1
* C_i: 8 units, top plates on inn, bottom plates on out
XCI1 inn out sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCI2 inn out sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCI3 inn out sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCI4 inn out sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCI5 inn out sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCI6 inn out sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCI7 inn out sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCI8 inn out sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
* sum switch: inuso_sw's device (W/L = 1/0.15), its gate held at
* vcm + 0.85 VDD, where the bootstrap holds it (vcm + 1.5 V at tt in sw_ron's
* decode run); then C_s
VBST bst0 0 {vcm+0.85*vdd}
RBST bst0 bst 50
XSS inn bst cs 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS1 cs dac sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCS2 cs dac sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
* DAC side of C_s as in phase 2 with q = 1: inuso_sw's vref pfet (W = 6,
* gate at 0, n-well on vref) to vref through its 100 Ohm source
XDAC dac 0 dacr dacr sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
VDAC dac0 0 {vref}
RDAC dac0 dacr 100
* comparator input: nfet gate W/L = 4/0.5 and 10 fF of wire
XL 0 out 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWL out 0 10f
.control
set num_threads=1
save out inp
ac dec 20 1 1g
let g = db(v(out)/v(inp))
meas ac gain_db find g at=1
let g3 = gain_db - 3
meas ac f3db_hz when g=g3 fall=1
* The unity-gain crossing exists only above 0 dB; below it the gain row
* judges the amplifier, not a measure that found nothing.
if gain_db > 0
  meas ac ugb_hz when g=0 fall=1
  let ugb_mhz = ugb_hz/1e6
  print gain_db f3db_hz ugb_mhz
else
  print gain_db f3db_hz
end
.endc
.end
