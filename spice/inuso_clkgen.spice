* inuso_clkgen: two-phase non-overlapping clock generator of INUSO. Hand-written.
* Both clk edges are delayed by D (40..80 ns) before the phases are made, so
* that every sampling instant sits in the quiet middle of a clk half-period.
*
* Delay: two matched discharge ramps, A (runs while clk is high) and B (runs
* while clk is low). Each is a MIM capacitor precharged to vdd by a strong
* pfet and discharged by an nfet copy of vbn (5 uA, always conducting and
* steered into the ramp or to vdd, so that vbn sees no switched gate
* charge); a weak detector inverter
* trips when the ramp falls to its threshold V_M (about 0.72 V at tt; the
* pfet's high V_T keeps it below vdd/2) and, through its buffer, closes a
* finish nfet that snaps the ramp to ground (positive feedback: the
* detector's slow part is short and draws little crowbar current).
* D = C (vdd - V_M) / I with I from vbn; vdd - V_M follows |V_TP| more than
* vdd, so D grows at ss (and with the high MIM corner) and shrinks at ff:
* C is chosen to centre D in 40..80 ns over the corners. Both edges use the
* same kind of ramp (an nfet copy discharging a MIM from vdd), so p1 and p2
* have the same width at every corner; a pfet current source for one edge
* would make the duty cycle depend on the pfet/nfet mirror ratio and the
* detector threshold, and each phase has only about 5 ns of slack against
* its 90 ns floor.
*
* Phases: the ramp detectors ya (clk high, delayed) and yb (clk low,
* delayed) drive cross-coupled NOR gates: n2 = NOR(ya, p1d), n1 = NOR(yb,
* p2d). The pair is itself the set-reset latch that holds the delayed clk
* between the detector pulses. Each NOR output goes through two slow
* inverters (the non-overlap gap), a pre-driver and the drivers of p and pb;
* two more slow inverters make the d phase, whose driven output feeds back
* to the other NOR, so the other phase starts only after the last signal of
* this one (p1d, p1db) has switched.
* No pfet current source (from a local pfet diode) charges the ramp: see
* above; the pull-up is the precharge switch. The two steered sources draw
* 10 uA from vdd all the time.
* Ports: clk (logic in), vbn (bias, gates only), p1 p1b p1d p1db p2 p2b p2d
* p2db (logic out, each drives about 50 fF), vdd, vss.
.subckt inuso_clkgen clk vbn p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* ---- input buffer: clk arrives with 1 ns edges; minimum inverters (Wp = 2 Wn)
XI1N ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1P ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- ramp A: discharges while clk is high (ck high), precharged while low
* precharge pfet: W = 1 um brings the ramp capacitor to vdd in about 2 ns
XAP ra ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* current source: W/L = 2/2 copies half of the 10 uA in the bias diode (5 uA).
* It conducts all the time and is steered, never switched: a copy switched
* at its source formed and lost its channel every clock, and the gate charge
* that this took from vbn moved the shared bias line by about 2 mV at the
* clk edge and again when the ramp snapped to ground, a few ns before p2
* fell; the amplifier's tail and stage-2 sinks followed, vo moved by up to
* 2.3 mV late in phase 2 and int_step's settle read 93.7 ns at tt.
XAC na vbnl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* steering: into the ramp while sta = ck AND NOT yab (clk high and the
* detector not yet tripped), else dumped to vdd (dta = NOT sta); na then
* sits near vdd - V_T and never reaches ground, so the source stays in
* saturation. W = 1 um keeps each switch's drop small against the source.
XAS ra sta na vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAD vdd dta na vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sta = NOR(ckb, yab) (series pfets 4 x Wn, as in the phase NORs); dta its
* complement (minimum inverter)
XANA sta ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XANB sta yab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAPA stxa ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XAPB sta yab stxa vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XAIN dta sta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAIP dta sta vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* finish: closed by the buffered detector output (three inversions of gain
* in the loop), snaps the ramp to ground once the detector trips; in series
* with a switch on ck, so that it never fights the precharge pfet after clk
* falls. W = 1 um each.
XAF ra yab fa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAG fa ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ramp capacitor: 9.0 x 9.0 um (about 170 fF) sets D with the 5 uA copy and
* the detector's trip point (about 0.72 V at tt); with the logic after it,
* D = 57.0 ns at tt, 49.2 to 74.2 ns over the corners, and p1 falls 52.0 ns
* after the falling clk edge at tt (simulated, clk_timing)
XCA ra vss sky130_fd_pr__cap_mim_m3_1 w=9.0 l=9.0
* detector: long and narrow, so its crowbar current while the ramp passes is
* a few uA; Wp = 3 Wn raises its threshold towards vdd/2 (0.72 V at tt)
XADN ya ra vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XADP ya ra vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=1 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98

* ---- the sources' own copy of vbn, vbnl: when a ramp snaps to ground its
* source's drain jumps by about 0.5 V as it is steered to vdd, and its C_gd
* put 0.4 fC on the shared vbn line (+0.17 mV, 4 ns before p2 fell at
* ff_hot); the amplifier's sinks followed and vo dipped 0.33 mV, outside
* int_step's 0.1 % band. The kick now lands on vbnl and reaches vbn through
* a triode nfet (gate at vdd; L = 8 for some 200 kOhm at ff_hot and MOhms at
* ss_cold, where L = 20 left the operating point unsolved) with 500 fF here
* (four MIM units): tau near 100 ns at ff_hot against the 9 ns in which the
* bias line recovers. No DC current flows, so vbnl equals vbn in steady
* state.
XRF vbn vdd vbnl vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCL1 vbnl vss sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCL2 vbnl vss sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCL3 vbnl vss sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCL4 vbnl vss sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9

* ---- ramp B: the same, discharging while clk is low (ckb high)
XBP rb ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBC nb vbnl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBS rb stb nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD vdd dtb nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNA stb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBNB stb ybb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBPA stxb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XBPB stb ybb stxb vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XBIN dtb stb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBIP dtb stb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBF rb ybb fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBG fb ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB rb vss sky130_fd_pr__cap_mim_m3_1 w=9.0 l=9.0
XBDN yb rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBDP yb rb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=1 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98

* ---- detector buffers: two minimum inverters square up the detector edges
XYA1N yai ya vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XYA1P yai ya vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XYA2N yab yai vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XYA2P yab yai vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XYB1N ybi yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XYB1P ybi yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XYB2N ybb ybi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XYB2P ybb ybi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- cross-coupled NOR gates: n1 = NOR(ybb, p2d), n2 = NOR(yab, p1d)
* series pfets W = 1.68 (4 x Wn) balance the rise against the parallel nfets
XN1NA n1 ybb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1NB n1 p2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1PA n1x ybb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XN1PB n1 p2d n1x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XN2NA n2 yab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2NB n2 p1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2PA n2x yab vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XN2PB n2 p1d n2x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ---- phase 1: gap delay (two slow inverters), pre-drivers, drivers
* slow inverters: L = 2.5 um sets the non-overlap gap (3.3 ns at tt, 2.8..5.3 over corners)
XS11N n1a n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS11P n1a n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS12N n1s n1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS12P n1s n1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* pre-drivers: minimum inverters square up the slow edge (u1 = not p1, v1 = p1)
XU11N u1 n1s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU11P u1 n1s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XU12N v1 u1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU12P v1 u1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* drivers: Wn = 1, Wp = 2 um drive 50 fF with edges near 0.3 ns at tt
XD1N p1 u1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1P p1 u1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1BN p1b v1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1BP p1b v1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p1d lag: two more slow inverters (L = 1.2 um) from v1: 1.5 ns at tt, >= 1.16 over corners
XS13N n1c v1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS13P n1c v1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS14N n1d n1c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS14P n1d n1c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XU13N u1d n1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU13P u1d n1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XU14N v1d u1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU14P v1d u1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD1DN p1d u1d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1DP p1d u1d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1DBN p1db v1d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1DBP p1db v1d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- phase 2: the same chain from n2
XS21N n2a n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS21P n2a n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS22N n2s n2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS22P n2s n2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XU21N u2 n2s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU21P u2 n2s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XU22N v2 u2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU22P v2 u2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD2N p2 u2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2P p2 u2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2BN p2b v2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2BP p2b v2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS23N n2c v2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS23P n2c v2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS24N n2d n2c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS24P n2d n2c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XU23N u2d n2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU23P u2d n2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XU24N v2d u2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU24P v2d u2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD2DN p2d u2d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2DP p2d u2d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2DBN p2db v2d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2DBP p2db v2d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- estimated wire loads of the internal nets
CWCKB ckb vss 2f
CWCK ck vss 3f
CWRA ra vss 3f
CWRB rb vss 3f
CWNA na vss 1f
CWVBNL vbnl vss 2f
CWNB nb vss 1f
CWFA fa vss 1f
CWFB fb vss 1f
CWSTA sta vss 1f
CWSTB stb vss 1f
CWSTXA stxa vss 1f
CWSTXB stxb vss 1f
CWDTA dta vss 1f
CWDTB dtb vss 1f
CWYA ya vss 2f
CWYB yb vss 2f
CWYAI yai vss 1f
CWYBI ybi vss 1f
CWYAB yab vss 2f
CWYBB ybb vss 2f
CWN1 n1 vss 2f
CWN2 n2 vss 2f
CWN1X n1x vss 1f
CWN2X n2x vss 1f
CWN1A n1a vss 1f
CWN2A n2a vss 1f
CWN1S n1s vss 1f
CWN2S n2s vss 1f
CWU1 u1 vss 2f
CWU2 u2 vss 2f
CWV1 v1 vss 2f
CWV2 v2 vss 2f
CWN1C n1c vss 1f
CWN2C n2c vss 1f
CWN1D n1d vss 1f
CWN2D n2d vss 1f
CWU1D u1d vss 2f
CWU2D u2d vss 2f
CWV1D v1d vss 2f
CWV2D v2d vss 2f
.ends inuso_clkgen
