* inuso_comp: the loop's comparator. Hand-written.
* q = 1 when vo > vcm, decided early in phase 1 and put out at the end of it.
*
* 1. Preamp: an nmos pair (vo, vcm) on a 10 uA tail copied from vbn, with
*    pfet diode loads and a weaker cross-coupled pfet pair beside them: gain
*    about 5, so 1 mV reaches the latch as about 5 mV, and the latch's kick
*    is isolated from vo and vcm (it only reaches them through the pair's
*    small C_gd). Its outputs sit at vdd - V_SG(load), 0.35 (sf, -40 C,
*    1.62 V) to 0.95 V (ff_hot), which is why the latch has pfet inputs.
* 2. Latch: a StrongARM with a pfet tail and pfet inputs, strobed by
*    sb = NAND(p1, clk): it decides while p1 and clk are both high (from D
*    after the rising clk edge to the falling clk edge, 20 to 60 ns) and
*    resets (all nodes to vss) otherwise. It draws no static current.
* 3. SR stage: two NAND3 gates behind equal inverters that take the latch's
*    pulse (oa high: vo above vcm) and hold the decision through the
*    latch's reset until the next strobe, i.e. across the falling edge of
*    p1 (design review R8).
* 4. Output flip-flop: transmission-gate master-slave, transparent master
*    while p1 is high, so q takes the held decision at the falling edge of
*    p1; rst_n low clears master and slave (q = 0) at once.
* Ports: vo, vcm (analog in), p1 p1b clk rst_n (logic in), q (logic out),
* vbn (bias, gates only), vdd, vss.
.subckt inuso_comp vo vcm p1 p1b clk rst_n q vbn vdd vss

* ---- preamp
* tail: W/L = 4/2 copies the 10 uA of the bias diode
XPT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair: W/L = 4/0.5 in weak inversion (high gm at 5 uA, low V_GS for the
* tail's headroom at ss_cold); L = 0.5 keeps its gate, and so the kick, small
XP1 pa vo tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 pb vcm tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loads: diode pfets W/L = 4/1 with a cross-coupled pair of 2/1 beside them.
* A 1/1 diode alone needed V_SG = 1.43 V at sf, -40 C, 1.62 V, which left
* the pair 34 mV of V_DS and a gain of 0.5. The wide loads keep the pair
* >= 0.17 V in saturation there, and the cross pair, half their width at
* the same V_SG, cancels half of their differential gm (gain 4.8 to 5.8
* over the corners, with no hysteresis at a ratio of 1/2).
XPL1 pa pa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPL2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPX1 pa pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPX2 pb pa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- strobe: sb = NAND(p1, clk), low while the latch decides
XSN1 sb p1 sx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSN2 sx clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSP1 sb p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSP2 sb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- StrongARM latch with pfet inputs
* tail switch: W = 2 um, a fast start of the integration
XLT tl sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair: W/L = 2/0.3; the lower gate (pa when vo > vcm) wins
XLI1 x1 pa tl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLI2 x2 pb tl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled pfets and nfets: minimum length for fast regeneration
XLC1 oa ob x1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLC2 ob oa x2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN1 oa ob vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLN2 ob oa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* reset: minimum nfets pull outputs and internal nodes to vss between strobes
XLR1 oa sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLR2 ob sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLR3 x1 sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLR4 x2 sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- reset inverter: rst = not rst_n (minimum)
XRN rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRP rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- latch output inverters: minimum and equal, so that oa and ob carry
* the same load whatever the SR stage holds (an SR gate hung on oa and ob
* loads them by its state and gave the latch hysteresis: see the notes)
XOA1 oab oa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOA2 oab oa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XOB1 obb ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOB2 obb ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- SR stage: d = NAND3(oab, db, vdd), db = NAND3(obb, d, rst_n); both
* inputs high between strobes (hold); oab low (vo above vcm) sets d = 1;
* rst_n low forces db = 1, so d = 0. Two equal gates (the third input of d
* tied on). Series nfets W = 1.26 (3 x minimum) for a balanced fall.
XRA1 d oab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRA2 d db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRA3 d vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRA4 d oab ra1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XRA5 ra1 db ra2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XRA6 ra2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XRB1 db obb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRB2 db d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRB3 db rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRB4 db obb rb1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XRB5 rb1 d rb2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XRB6 rb2 rst_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1

* ---- output flip-flop (negative edge of p1), minimum devices inside
* master input gate: open while p1 is high
XFM1 d p1 m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFM2 d p1b m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* master: mb = NAND(m, rst_n) (rst_n low forces mb = 1, the state of q = 0)
XFM3 mb m mx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XFM4 mx rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XFM5 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XFM6 mb rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* master keeper: mf = not mb, fed back to m while p1 is low
XFM7 mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFM8 mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XFM9 mf p1b m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFM10 mf p1 m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* slave input gate: open while p1 is low
XFS1 mb p1b s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFS2 mb p1 s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* slave output: q = NOR(s, rst), sized to drive the switch logic and the
* calibration logic (about 20 fF) in well under 1 ns
XFS3 q s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XFS4 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XFS5 qx rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XFS6 q s qx vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
* slave keeper: sf = not q, fed back to s while p1 is high
XFS7 sf q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFS8 sf q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XFS9 sf p1 s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFS10 sf p1b s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- estimated wire loads of the internal nets
CWTAIL tail vss 2f
CWPA pa vss 3f
CWPB pb vss 3f
CWSB sb vss 3f
CWSX sx vss 1f
CWTL tl vss 2f
CWX1 x1 vss 1f
CWX2 x2 vss 1f
CWOA oa vss 2f
CWOB ob vss 2f
CWRST rst vss 3f
CWOAB oab vss 1f
CWOBB obb vss 1f
CWD d vss 2f
CWDB db vss 2f
CWRA1 ra1 vss 1f
CWRA2 ra2 vss 1f
CWRB1 rb1 vss 1f
CWRB2 rb2 vss 1f
CWM m vss 1f
CWMX mx vss 1f
CWMB mb vss 2f
CWMF mf vss 1f
CWS s vss 1f
CWQX qx vss 1f
CWSF sf vss 1f
.ends inuso_comp
