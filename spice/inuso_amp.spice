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
* Pair's end dummies, one finger (6/1) at each end of each row: gate and
* outer side on vss, inner side on the tail (off).
XMD1 tail vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=0.87 as=1.74 pd=6.29 ps=12.58
XMD2 tail vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=0.87 as=1.74 pd=6.29 ps=12.58
XMD3 tail vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=0.87 as=1.74 pd=6.29 ps=12.58
XMD4 tail vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=0.87 as=1.74 pd=6.29 ps=12.58
* Mirror load: W/L = 80/1.2 (67) keeps V_SG near 1.24 V at sf, -40 C,
* 1.62 V (the pfet's |V_T| near 1 V there), so x1, x2 sit near 0.38 V and
* the pair keeps 0.16 V of V_DS over its 0.21 V tail. With 48/1.2 it kept
* 0.13 V, and PSRR fell to 48 dB there. g_mp/g_mn is then about 0.7, not 0.4:
* a lower ratio needs more V_SG than 1.62 V leaves. W*L = 96 um^2 (sigma(V_T)
* about 0.6 mV) holds sigma(V_os) below 1.0 mV (code-0 offset of 24 seeds at
* tt: 0.78 mV, 0.81 mV with 48/1.2). M3 is the diode (x2).
XM3 x2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1.2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XM4 x1 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1.2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* Mirror's end dummies, one finger (10/1.2) at each end of each row: gate and
* inner side on vdd, outer side on vss (off).
XMD5 vss vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1.2 nf=1 ad=2.9 as=1.45 pd=20.58 ps=10.29
XMD6 vss vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1.2 nf=1 ad=2.9 as=1.45 pd=20.58 ps=10.29
XMD7 vss vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1.2 nf=1 ad=2.9 as=1.45 pd=20.58 ps=10.29
XMD8 vss vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1.2 nf=1 ad=2.9 as=1.45 pd=20.58 ps=10.29
* Tail sink: 5 x the 4/2 bias diode = 50 uA (slew 50 V/us into 1 pF C_c).
XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Stage 2 pfet: 110 uA; W/L = 100/0.5 gives the mirror's V_SG, so the pair's
* drains match (extracted core: x1 within 8 mV of x2 at tt, ss_cold, ss_hot
* and sf_cold, 22 mV at ff_hot) and the systematic offset stays below
* 0.2 mV. With the pair's V_DS as low as 0.16 V, PSRR at sf_cold rests on
* that match: 57 dB with x1 7 mV low, 54 dB with 96/0.5 (10 mV low).
* L = 0.5 keeps C_gs at x1 near 0.3 pF.
XM6 out x1 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
* Stage 2 sink: 10 x the bias diode, 100 uA (110 at V_DS = 0.9 V); L = 2
* for output resistance.
XM7 out vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* R_z: triode nfet, gate at vdd, source at x1: V_GS = V_SG(M6), so its
* conductance follows g_m6. W = 3.5 was set with the 62/0.5 stage-2 pfet,
* where W = 2 gave R_z*g_m6 up to 4.7 and a zero below the crossover and 3.5
* put it near the crossover. With 100/0.5, g_m6 is larger and R_z*g_m6 near
* 4.4 at ff_hot (estimate from the operating point, not a bench figure):
* kept, since pm stays 66.7 to 87.9 deg and int_step 27.8 to 34.5 ns at the
* four corners (extracted); not re-optimised.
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
