supply_split: supply_step with each block of the stepped copy on its own supply net, stepped or quiet, and the reference pins with or without their source impedance
* The stepped copy is inuso_mod's wiring with five supply nets; each takes
* the square (1) or the quiet supply (0): step_bias, step_clkgen, step_sw,
* step_core, step_comp. rcm and rref are its vcm and vref pins' source
* impedances (1 kohm and 100 ohm as the bench, or near 0: no coupling onto
* them can stay). ripple_width is how long the supply stays low (a short
* low time puts only one edge near a sampling instant). Prints step_mv as
* supply_step; the table also holds the nodes read at the sampling instants
* (scripts/step_split.py).
.include ../spice/inuso_mod.spice
.param vdd=1.8 vref=1.2 vcm=0.9 ibias=10u fclk=5meg
.param ripple=0.05 ripple_delay=48n ripple_width={0.5/fclk-1n}
.param step_bias=1 step_clkgen=1 step_sw=1 step_core=1 step_comp=1 rcm=1k rref=100
VSUP vsup 0 PULSE({vdd} {vdd-ripple} {ripple_delay} 1n 1n {ripple_width} {1/fclk})

.subckt inuso_mod_split vin vref vcm ibias clk rst_n cal swap trim0 trim1 trim2 trim3 trim4 q vdda vddq vss
+ params: sb=1 sc=1 ss=1 sa=1 sp=1
XBIAS ibias vbn vbias vss inuso_bias
XCLK clk vbn p1 p1b p1d p1db p2 p2b p2d p2db vclk vss inuso_clkgen
XSW vin vref vcm sum vo p1 p1b p1d p1db p2 p2b p2d p2db q cal swap rst_n vsw vss inuso_sw
XCORE vcm sum vo trim0 trim1 trim2 trim3 trim4 vbn vcore vss inuso_core
XCMP vo vcm p1 p1b clk rst_n q vbn vcomp vss inuso_comp
* each net on the square or the quiet supply
RBA vbias vdda {sb ? 1m : 1T}
RBQ vbias vddq {sb ? 1T : 1m}
RCA vclk vdda {sc ? 1m : 1T}
RCQ vclk vddq {sc ? 1T : 1m}
RSA vsw vdda {ss ? 1m : 1T}
RSQ vsw vddq {ss ? 1T : 1m}
RAA vcore vdda {sa ? 1m : 1T}
RAQ vcore vddq {sa ? 1T : 1m}
RPA vcomp vdda {sp ? 1m : 1T}
RPQ vcomp vddq {sp ? 1T : 1m}
CWVBN vbn vss 30f
CWSUM sum vss 3f
CWVO vo vss 5f
CWQ q vss 10f
CWP1 p1 vss 10f
CWP1B p1b vss 10f
CWP1D p1d vss 10f
CWP1DB p1db vss 10f
CWP2 p2 vss 10f
CWP2B p2b vss 10f
CWP2D p2d vss 10f
CWP2DB p2db vss 10f
.ends inuso_mod_split

* the stepped copy: the bench of mod_bench.inc with the split wiring
XDUT vin vref vcm ibias clk rst_n cal swap trim0 trim1 trim2 trim3 trim4 q vdd vddq 0 inuso_mod_split
+ sb={step_bias} sc={step_clkgen} ss={step_sw} sa={step_core} sp={step_comp}
RSUP vsup vdd 1
RSUPQ vsupq vddq 1
IB vsup ibias {ibias}
VIN vin_s 0 {vin}
RIN vin_s vin 1k
VREF vref_s 0 {vref}
RREF vref_s vref {rref}
VCM vcm_s 0 {vcm}
RCM vcm_s vcm {rcm}
VCLK clk_s 0 PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
RCLK clk_s clk 50
VLO lo_s 0 0
RT0 lo_s trim0 50
RT1 lo_s trim1 50
RT2 lo_s trim2 50
RT3 lo_s trim3 50
RT4 lo_s trim4 50
XQN qn q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQP qn q vddq vddq sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86
CQN qn 0 2f
.param vin=0.6
.include mod_normal.inc
.option klu
.param accurate=0
.csparam win_reltol={accurate ? 1e-4 : 3e-4}
.csparam win_chgtol={accurate ? 1e-16 : 1e-15}

* the quiet reference copy
.include mod_reference.inc
.param sim_tmax={accurate ? 0.1n : 5n}
.tran 1n {20/fclk+190n} 0 {sim_tmax}
.save v(clk) v(rst_n) v(q) v(vcm) v(vin) v(vref) v(vdd) v(xdut.vo) v(xdut.sum) v(xdut.vbn) v(xdut.p1) v(xdut.p2) v(xdut.p1d) v(xdut.p2d) v(clk_r) v(rst_r) v(q_r) v(vcm_r) v(vin_r) v(vref_r) v(xref.vo) v(xref.sum) v(xref.vbn) v(xref.p1) v(xref.p2) v(xref.p1d) v(xref.p2d) v(vin_s) v(vref_s)
.control
set num_threads=1
option reltol=$&win_reltol chgtol=$&win_chgtol
run
set wr_singlescale
set wr_vecnames
wrdata supply_split.txt v(clk) v(rst_n) v(q) v(vcm) v(vin) v(vref) v(vdd) v(xdut.vo) v(xdut.sum) v(xdut.vbn) v(xdut.p1) v(xdut.p2) v(xdut.p1d) v(xdut.p2d) v(clk_r) v(rst_r) v(q_r) v(vcm_r) v(vin_r) v(vref_r) v(xref.vo) v(xref.sum) v(xref.vbn) v(xref.p1) v(xref.p2) v(xref.p1d) v(xref.p2d) v(vin_s) v(vref_s)
quit
.endc
.end
