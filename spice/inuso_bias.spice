* inuso_bias: the one bias line of INUSO. Hand-written.
* The bench's 10 uA (corner param {ibias}) flows into a diode nfet; its gate
* voltage, filtered, is vbn, which every block mirrors with nfets of the same
* length (L = 2 um) so that ratios hold to a few percent over corners.
* Ports: ibias (current in), vbn (bias out, gates only), vdd, vss.
.subckt inuso_bias ibias vbn vdd vss
* Diode: W/L = 4/2 puts 10 uA in moderate inversion (V_GS ~0.65 V at tt),
* leaving >= 0.25 V of V_DS headroom for the copies at ss_cold; L = 2 um for
* low lambda and sigma(V_T) ~ 3 mV.
XMD ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Filter resistor: a triode nfet (gate at vdd), carrying no DC current. Its
* V_GS is only vdd - vbn, so it is wide and short: 4 kOhm at tt, 56 kOhm
* at ss_cold. The 0.42/4 device before it read 134 kOhm at tt and 770 kOhm
* at ss_cold; with the 2 pF of mirror gates on vbn that gave a 0.6 us time
* constant, and after each start-up kick vbn took some 10 clocks to settle.
XMR ibias vdd vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Filter capacitor: 2 MIM units of 125 fF (one unit is 7.9 x 7.9 um) beside
* the mirrors' 2 pF of gates: with the diode's 40 kOhm the line's corner is
* near 1.5 MHz, below the 1 ns edges of the clock-synchronous square.
XCF1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCF2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
* estimated wire load of the ibias net (routing to the block's pin)
CWIB ibias vss 5f
.ends inuso_bias
