* The modulator's bench around inuso_mod, shared by mod_quiet, mod_ripple and
* the model bench.
* The deck that includes this defines the supply: vsup, an ideal source, and
* vdd, the modulator's supply pin behind 1 ohm of package and grid.
* Every signal enters through the source impedance that the architecture
* gives it: vin 1 kohm, vref 100 ohm, vcm 1 kohm, clk and logic 50 ohm with
* 1 ns edges; ibias is a current source. rsrc: vin's source impedance
* (mod_veff sweeps it)
.param vin=0.45
.param rsrc=1k

* tolerances of the modulator's runs, and of the settled window where a deck
* reads the mean effective input; accurate = 1 is the reference of make
* long-setting (with 0.1 ns steps, which each deck sets in sim_tmax)
.param accurate=0
.csparam sim_reltol={accurate ? 1e-4 : 1e-3}
.csparam sim_chgtol={accurate ? 1e-16 : 1e-14}
.csparam win_reltol={accurate ? 1e-4 : 3e-4}
.csparam win_chgtol={accurate ? 1e-16 : 1e-15}
* KLU: 100 CPU-s against 124 with the default solver (mod_quiet, tt, 5 ns)
.option klu

XDUT vin vref vcm ibias clk rst_n cal swap trim0 trim1 trim2 trim3 trim4 q vdd 0 inuso_mod
RSUP vsup vdd 1
IB vsup ibias {ibias}
VIN vin_s 0 {vin}
RIN vin_s vin {rsrc}
VREF vref_s 0 {vref}
RREF vref_s vref 100
VCM vcm_s 0 {vcm}
RCM vcm_s vcm 1k
* clk: 5 MHz, 50 % duty, rising at t = k/fclk
VCLK clk_s 0 PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
RCLK clk_s clk 50
* trim code 0: trim4..0 all low; rst_n, cal and swap come from the deck
VLO lo_s 0 0
RT0 lo_s trim0 50
RT1 lo_s trim1 50
RT2 lo_s trim2 50
RT3 lo_s trim3 50
RT4 lo_s trim4 50
* q's next stage: the calibration logic's flip-flop input, a small inverter
XQN qn q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQP qn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86
CQN qn 0 2f
* idle current over the 128 counted clocks (clocks 6 to 133; the first two
* decisions after reset are discarded, as in the calibration logic); a
* shorter deck sets idd_to to its last clock
.param idd_to=134
.meas tran idd_avg avg i(vsup) from={6/fclk} to={idd_to/fclk}
.meas tran idd_ua param='-idd_avg*1e6'
