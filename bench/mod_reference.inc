* The reference copy of the two-copy decks (pin_source, supply_step,
* supply_split): a second inuso_mod behind the same impedances as the copy
* under test, on its own quiet supply vsupq and with vin through 1 kohm from
* a source of its own, so that i(vin) is the tested copy's alone.
VSUPQ vsupq 0 {vdd}
XREF vin_r vref_r vcm_r ibias_r clk_r rst_r cal_r swap_r t0_r t1_r t2_r t3_r t4_r q_r vdd_r 0 inuso_mod
RSUPR vsupq vdd_r 1
IBR vsupq ibias_r {ibias}
VINR vin_rs 0 {vin}
RINR vin_rs vin_r 1k
RREFR vref_s vref_r 100
RCMR vcm_s vcm_r 1k
RCLKR clk_s clk_r 50
RT0R lo_s t0_r 50
RT1R lo_s t1_r 50
RT2R lo_s t2_r 50
RT3R lo_s t3_r 50
RT4R lo_s t4_r 50
RRSTR rst_s rst_r 50
RCALR lo_s cal_r 50
RSWPR lo_s swap_r 50
XQNR qn_r q_r 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQPR qn_r q_r vdd_r vdd_r sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86
CQNR qn_r 0 2f
