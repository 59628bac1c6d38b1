* inuso_sw: the switch network of INUSO. Hand-written.
* C_s = C_sa + C_sb (one 125 fF MIM unit each, bottom plates la, lb driven),
* their top plates join at the right plate rp; C_i = 8 MIM units from sum
* (top plates) to vo (bottom plates, driven by the amplifier).
*   rp  -> vcm  while p1              (bootstrapped nfet, boost on vcm)
*   rp  -> sum  while p2 AND rst_n of phase 1 (bootstrapped nfet, boost on vcm)
*   vo  -> sum  while p1 AND NOT rst_n (bootstrapped nfet, boost on vo)
*   la, lb -> vin  while p1d AND NOT cal          (bootstrapped nfets, boost on vin)
*   la -> vref while p1d.cal.NOT swap OR p2d.q     (pfet)
*   lb -> vref while p1d.cal.swap     OR p2d.q     (pfet)
*   la -> vss  while p1d.cal.swap     OR p2d.NOT q (nfet)
*   lb -> vss  while p1d.cal.NOT swap OR p2d.NOT q (nfet)
* Right-plate switches open on the advanced phases, left-plate switches on
* the delayed ones (bottom-plate sampling), so the only charge kept on the
* integrating island is the right-plate switches', the same in both modes.
* Charge injection: the vcm and sum switches are the same device with the same
* gate drive (vcm + VDD) and both meet rp, so the charge that the vcm switch
* leaves on rp as it opens (end of phase 1, this charge is integrated) and the
* charge that the sum switch leaves on rp as it opens (end of phase 2, this
* charge leaves the island) cancel to first order: only rp's charge before and
* after phase 2 decides what C_i receives. The sum switch's boost capacitor
* hangs on vcm, not on rp or sum: a boost capacitor on the island would carry
* the charge it gave the gate (C_G*(V+VDD), about 5 fC = 20 mV at the input)
* off the island every clock. p2db is not used (p2d alone decodes).
* Ports: vin vref vcm sum vo, phases p1 p1b p1d p1db p2 p2b p2d p2db,
* q cal swap rst_n (logic), vdd vss.

* --- Static CMOS gates (kit transistors). Every load they drive is a gate of
* at most 2 um width or a bootstrap input (< 6 fF), so minimum devices with a
* 2:1 pfet serve; the pfet stacks of the NORs are doubled.
.subckt inuso_sw_inv a y vdd vss
* minimum inverter, loads < 6 fF, edges < 0.3 ns at ss_cold
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends inuso_sw_inv

.subckt inuso_sw_invslow a y vdd vss
* long-channel inverter of the bootstrap's delay chain: about 0.3 ns at tt
* with its load, so that the boost bottom plate is grounded only after the
* gate has fallen (no path from the reference to ground)
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends inuso_sw_invslow

.subckt inuso_sw_latch d en enb qb vdd vss
* static latch, transparent while en is high: minimum transmission gates,
* each open while the other is shut, so the feedback never fights the input
XTN d en n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTP d enb n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIQ n qb vdd vss inuso_sw_inv
XIF qb f vdd vss inuso_sw_inv
XFN f enb n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP f en n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* estimated wire loads
CWN n vss 1f
CWF f vss 1f
.ends inuso_sw_latch

.subckt inuso_sw_nand2 a b y vdd vss
* series nfets doubled to match the inverter's pull-down
XMN1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* estimated wire load
CWN1 n1 vss 1f
.ends inuso_sw_nand2

.subckt inuso_sw_nand3 a b c y vdd vss
* three series nfets tripled to match the inverter's pull-down
XMN1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMN2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMN3 n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* estimated wire load
CWN1 n1 vss 1f
CWN2 n2 vss 1f
.ends inuso_sw_nand3

.subckt inuso_sw_nor2 a b y vdd vss
* series pfets doubled (1.68 um) to match the inverter's pull-up
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 y a p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMP2 p1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
* estimated wire load
CWP1 p1 vss 1f
.ends inuso_sw_nor2

* --- Bootstrap gate driver. g = 0 while a is low; g = ref + about 0.9*VDD
* while a is high. ab is a's complement. No gate-source, gate-drain or
* drain-source pair of any device here goes beyond VDD (the gate-to-bulk of
* the nfets whose gate is g sees ref + VDD across an inverted channel, as in
* every bootstrapped switch). The switch devices themselves are outside, so
* that one driver can serve two switches or a dummy.
* Sequence on:  ab falls (g's pull-down off), b0 falls (bottom plate free),
*   ad rises (n pulled to the bottom plate b), XMGT joins t to g, g rises,
*   XMBS joins b to ref and XMN2 holds n at b (V_GS of XMGT = -VDD).
* Sequence off: ab rises, g is pulled down; as g falls XM5 lifts n to t and
*   XMGT stops; XMBS opens; only then (slow chain) b0 grounds b and XMT
*   recharges the capacitor to VDD.
.subckt inuso_sw_bst ref g a ab vdd vss
* boost capacitor: one 7.9 x 7.9 um MIM unit, 130 fF, about 14 times the
* gate node's own 9 fF (switch, XMBS, XMN2, XMT and XM5 gates, junctions,
* wire), so that after the turn-on fight g still rises to ref + 0.8 VDD;
* bottom (metal3) plate on b, the driven side
XCB t b sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
* recharge of the capacitor to VDD while off (g = 0); body on t, the highest
* node; 0.84 um recharges 53 fF in < 5 ns
XMT vdd g t t sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* top plate to gate while on; 1 um charges the 6 fF gate node in < 1 ns
XMGT g n t t sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds XMGT off (n = t) while g is low, and turns it off as g falls;
* L = 0.3 um keeps it weak, since XMN1 must overcome it at turn-on and the
* fight drains the boost capacitor
XM5 n g t t sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pulls n to b at turn-on; about 6 times XM5's strength: a short fight
XMN1 n ad b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
* holds n at b (= ref) once g is high, beyond XMN1's VDD - V_T reach
XMN2 n g b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* joins the bottom plate to ref while on. Deliberately weak (L = 1 um, some
* 10 kOhm): ref (vcm, vin, vo) then sees the bottom plate's charge as a slow
* 10 uA step at turn-on and hardly anything at turn-off, where the short
* fight of XMG1/XMG2 against XMGT drains t; b needs only follow ref
XMBS b g ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* grounds the bottom plate while off
XMB0 b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* pulls g down while off: XMG1 (gate at vdd) keeps XMG2's V_DS below VDD
* when g is at ref + VDD; 0.84 um each to win against XMGT for < 0.3 ns
XMG1 g vdd x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMG2 x ab vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* delay chain and the bottom plate's ground control b0 = NOR(a, a delayed):
* b0 falls at once when a rises and rises a slow chain after a falls
XI1 ab ad vdd vss inuso_sw_inv
XI2 ad adb vdd vss inuso_sw_invslow
XI3 adb add vdd vss inuso_sw_invslow
XI4 a add b0 vdd vss inuso_sw_nor2
* estimated wire loads
CWT t vss 2f
CWB b vss 4f
CWN n vss 1f
CWX x vss 1f
CWAD ad vss 1f
CWADB adb vss 1f
CWADD add vss 1f
CWB0 b0 vss 1f
.ends inuso_sw_bst

.subckt inuso_sw vin vref vcm sum vo p1 p1b p1d p1db p2 p2b p2d p2db q cal swap rst_n vdd vss
* ---- capacitors: each unit its own instance (own mismatch draw)
* C_sa, C_sb: 7.9 x 7.9 um, 125 fF (+ fringe of the model's dw) each
XCSA rp la sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCSB rp lb sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
* C_i: 8 units, 1 pF, top plates on sum, bottom (metal3) plates on vo
XCI1 sum vo sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCI2 sum vo sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCI3 sum vo sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCI4 sum vo sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCI5 sum vo sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCI6 sum vo sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCI7 sum vo sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCI8 sum vo sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9

* ---- right-plate switches (advanced phases)
* vcm switch: 1/0.15 um gives <= 1.4 kOhm at 0.6..1.2 V at ss_cold, 1.57 V,
* and about 2 fC of channel charge; its twin XMSUM cancels what it leaves
* on rp. Source on the vcm side, where its boost capacitor hangs.
XMVCM rp gvcm vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBVCM vcm gvcm avcm avcmb vdd vss inuso_sw_bst
* avcm = p1, through the same local NOR and inverter as the sum switch's
* asum (the NOR's other input held low), so that both twins' drivers see the
* same gate edges however the p1b and p2b buses are loaded once drawn
XNVCM p1b vss avcm vdd vss inuso_sw_nor2
XIVCM avcm avcmb vdd vss inuso_sw_inv
* sum switch: the twin of XMVCM (same size, same gate level vcm + 0.9 VDD:
* sum sits within the offset of vcm), so their charges on rp cancel (about
* -0.13 mV at the input, tt, ideal amplifier). With its gate referred to
* vcm it is weakest with sum at 1.2 V: 4.2 kOhm at ss_cold, 1.57 V
XMSUM rp gsum sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBSUM vcm gsum asum asumb vdd vss inuso_sw_bst
* asum = p2 AND rst_n as it was in phase 1: the sum switch stays open
* through the whole phase 2 of a reset clock. The logic releases rst_n on the
* rising clk edge, D before that phase 2 ends; taken directly, rst_n closed
* the sum switch for the rest of it and the reset clock ended with a whole
* q = 0 step (113 mV on vo at tt), so the first decision after reset was not
* on an empty integrator.
XLRST rst_n p1 p1b rstb vdd vss inuso_sw_latch
XNSUM p2b rstb asum vdd vss inuso_sw_nor2
XISUM asum asumb vdd vss inuso_sw_inv
* reset switch across C_i: 1/0.15 um; its boost capacitor hangs on vo, which
* the amplifier drives in reset. It closes in phase 1 of each reset clock
* (arst = p1 AND NOT rst_n) and opens in phase 2, so its boost capacitor is
* recharged every clock like the others'. Held closed through the whole
* reset, its capacitor was never charged when reset began at power-up: at
* ss_cold the operating point then held the gate at 1.13 V, the switch
* open and vo at the rail through three clocks of reset (int_step). One
* phase 1 (>= 90 ns) resets vo; in phase 2 of reset both sum-side
* switches are open and C_i holds it.
XMRST sum grst vo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRST rst_n p1b arst vdd vss inuso_sw_nor2
XIRST arst arstb vdd vss inuso_sw_inv
XBRST vo grst arst arstb vdd vss inuso_sw_bst

* ---- vin decoupling: 8 MIM units, 1 pF from the vin pin to vss. When rp
* opens at the end of phase 1, the vcm switch's channel charge splits between
* vcm and rp by the impedance behind each side, and behind rp (through C_s)
* sit the left plates. Without this capacitor they reached a stiff node
* only through the user's source (1 kOhm in the bench) in normal mode, but
* through the vref and ground switches in calibration mode, so rp kept
* 0.038 fC more in calibration mode (0.15 mV at the input, tt). With 1 pF
* the vin node is stiff at the 0.3 ns edge in both modes and rp's charge
* differs by 0.007 fC. It settles from the 150 mV kick of C_s in a few ns
* through 1 kOhm.
XCV1 vin vss sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCV2 vin vss sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCV3 vin vss sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCV4 vin vss sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCV5 vin vss sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCV6 vin vss sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCV7 vin vss sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCV8 vin vss sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9

* ---- left-plate switches (delayed phases)
* vin switches: 1/0.15 um each, <= 2 kOhm over 0..1.2 V at ss_cold, 1.57 V;
* one boost driver serves both (same gate, same source vin)
XMVA la gvin vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVB lb gvin vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* avin = p1d AND NOT cal
XNVIN p1db cal avin vdd vss inuso_sw_nor2
XIVIN avin avinb vdd vss inuso_sw_inv
XBVIN vin gvin avin avinb vdd vss inuso_sw_bst
* vref switches: pfets, gate at 0 V, source at vref (1.2 V): V_SG is only
* 1.2 V against |V_T| near 1 V at ss_cold, so their n-well sits on vref (no
* body effect; la, lb never rise above vref) and W = 6 um gives <= 5 kOhm
* at ss_cold, 1.57 V. Their charge does not matter (left plate, delayed phase)
XMRA la gra vref vref sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRB lb grb vref vref sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ground switches: nfets 1/0.15 um, V_GS = VDD: < 1 kOhm at every corner
XMGA la gga vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGB lb ggb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* decode: ka = NAND(p1d, cal, NOT swap) (C_sa named), kb = NAND(p1d, cal, swap),
* r2 = NAND(p2d, q), g2 = NAND(p2d, NOT q)
XISW swap swapb vdd vss inuso_sw_inv
XIQ q qb vdd vss inuso_sw_inv
XNKA p1d cal swapb ka vdd vss inuso_sw_nand3
XNKB p1d cal swap kb vdd vss inuso_sw_nand3
XNR2 p2d q r2 vdd vss inuso_sw_nand2
XNG2 p2d qb g2 vdd vss inuso_sw_nand2
* la takes vref on ka OR r2 active, lb on kb OR r2; grounds the other way
XNRA ka r2 ra vdd vss inuso_sw_nand2
XNRB kb r2 rb vdd vss inuso_sw_nand2
XIRA ra gra vdd vss inuso_sw_inv
XIRB2 rb grb vdd vss inuso_sw_inv
XNGA kb g2 gga vdd vss inuso_sw_nand2
XNGB ka g2 ggb vdd vss inuso_sw_nand2

* ---- estimated wire loads of the internal nets
CWRP rp vss 4f
CWLA la vss 3f
CWLB lb vss 3f
CWGVCM gvcm vss 2f
CWGSUM gsum vss 2f
CWGRST grst vss 2f
CWGVIN gvin vss 3f
CWRSTB rstb vss 2f
CWARST arst vss 1f
CWARSTB arstb vss 1f
CWASUM asum vss 1f
CWASUMB asumb vss 1f
CWAVCM avcm vss 1f
CWAVCMB avcmb vss 1f
CWAVIN avin vss 1f
CWAVINB avinb vss 1f
CWGRA gra vss 1f
CWGRB grb vss 1f
CWGGA gga vss 1f
CWGGB ggb vss 1f
CWSWB swapb vss 1f
CWQB qb vss 1f
CWKA ka vss 2f
CWKB kb vss 2f
CWR2 r2 vss 2f
CWG2 g2 vss 2f
CWRA ra vss 1f
CWRB rb vss 1f
.ends inuso_sw
