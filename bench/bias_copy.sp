bias_copy: inuso_bias and one nfet copy of vbn at three drain voltages
* The copy (W/L 4/2, as the diode) should carry 10 uA within 5 % at a drain
* of 0.3 V and 1.2 V. The copy at 0.18 V, as low as the amplifier's tail
* node, shows the tail sink's error there (no limit).
.include ../spice/inuso_bias.spice
.param vdd=1.8 ibias=10e-6
VDD vdd 0 {vdd}
IB vdd ibias {ibias}
XB ibias vbn vdd 0 inuso_bias
VD0 d0 0 0.18
VD1 d1 0 0.3
VD2 d2 0 1.2
XC0 d0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1 d1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2 d2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
set num_threads=1
op
print v(vbn) v(vdd)
* VDD feeds only IB, so i(vdd) is the bias current itself
let ratio_tail = i(vd0)/i(vdd)
let ratio_lo = i(vd1)/i(vdd)
let ratio_hi = i(vd2)/i(vdd)
print ratio_tail ratio_lo ratio_hi
.endc
.end
