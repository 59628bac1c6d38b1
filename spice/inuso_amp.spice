* inuso_amp: the integrator amplifier of INUSO, a two-stage Miller OTA.
* Hand-written.
* Stage 1: NMOS pair (inp, inn) with a PMOS current-mirror load. The mirror's
* diode is on the inn side (x2), so x1 (drain of the inp device) is stage 1's
* output: inp is the non-inverting input, inn the inverting one (the
* modulator ties inn to sum and C_i from sum to out).
* Stage 2: PMOS common source (gate x1) with an NMOS current sink.
* Compensation: C_c (8 MIM units, 1 pF) from out to x1 through R_z, a triode
* nfet whose gate is at vdd and whose source is at x1, so that its V_GS is
* V_SG of the stage-2 pfet: R_z follows 1/g_m6 over process, supply and
* temperature (no poly resistor).
* Currents (from vbn, the 10 uA bias line, L = 2 um copies): tail 50 uA,
* stage 2 100 uA (110 uA at out = 0.9 V): 162 uA at tt. The trim DAC (inuso_trim) injects its currents at x1, x2.
* Ports: inp, inn (inputs, V_cm = 0.9 V), out, x1, x2 (mirror nodes, to the
* trim), vbn (bias), vdd, vss.
.subckt inuso_amp inp inn out x1 x2 vbn vdd vss
* Input pair: W*L = 48 um^2 each (sigma(V_T) about 0.5 mV per device) and
* W/L = 48 for moderate-to-weak inversion at 25 uA: g_m about 0.5 mS and
* V_GS about 0.67 V, so the tail node stays near 0.2 V at ss_cold.
XM1 x1 inp tail vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2 x2 inn tail vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* Mirror load: W/L = 40 keeps V_SG near 1.25 V at ss_cold (1.62 V; the
* pfet's |V_T| is near 1 V), so x1, x2 sit near 0.37 V, above the pair's
* 0.18 V tail. g_mp/g_mn is then about 0.6, not 0.4: a lower ratio needs more
* V_SG than 1.62 V leaves. W*L = 58 um^2 instead (sigma(V_T) about 0.8 mV)
* holds sigma(V_os) near 1.0 mV (24 seeds at tt: 0.99 mV); larger would slow
* the mirror pole (C_gs about 0.3 pF each). M3 is the diode (x2).
XM3 x2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1.2 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM4 x1 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1.2 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* Tail sink: 5 x the 4/2 bias diode = 50 uA (slew 50 V/us into 1 pF C_c).
XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Stage 2 pfet: 110 uA; W/L = 62/0.5 gives the same V_SG as the mirror
* (x1 within 9 mV of x2 at tt, ss_cold, ss_hot; 24 mV at ff_hot), so the
* systematic offset stays below 0.2 mV and the pair's drains match, which
* holds PSRR at ss_cold, where the pair has only 0.19 V of V_DS (with 50/0.5,
* x1 sat 28 mV low there and PSRR fell to 49 dB). L = 0.5 keeps C_gs at x1
* near 0.2 pF.
XM6 out x1 vdd vdd sky130_fd_pr__pfet_01v8 w=62 l=0.5 nf=1 ad=17.98 as=17.98 pd=124.58 ps=124.58
* Stage 2 sink: 10 x the bias diode, 100 uA (110 at V_DS = 0.9 V); L = 2
* for output resistance.
XM7 out vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* R_z: triode nfet, gate at vdd, source at x1: V_GS = V_SG(M6), so its
* conductance follows g_m6 (R_z*g_m6 from 1.2 at ss_cold to 3.1 at
* ff_hot; 1.6 kOhm at tt); W = 2 gave up to 4.7 and a zero below the
* crossover; 3.5 puts the zero near or above it.
XMZ x1 vdd cz vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
* C_c: 8 MIM units of 125 fF (1 pF); bottom plate (metal3, the larger
* parasitic) on out, the low-impedance side.
XCC1 cz out sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCC2 cz out sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCC3 cz out sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCC4 cz out sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCC5 cz out sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCC6 cz out sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCC7 cz out sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCC8 cz out sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
.ends inuso_amp
