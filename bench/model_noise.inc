* The amplifier's input-referred noise for the model: inuso_core (code 0)
* with inuso_bias in unity feedback, inp at vcm through the 1 kohm that vcm has
* in the modulator, loaded by the comparator's input. The 1 kohm's own noise
* is part of the figure.
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
IB vdd ibias {ibias}
XB ibias vbn vdd 0 inuso_bias
VCM vcms 0 DC {vcm} AC 1
RCM vcms inp 1k
XC inp out out 0 0 0 0 0 vbn vdd 0 inuso_core
XL 0 out 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWL out 0 10f
.control
set num_threads=1
noise v(out) vcm dec 10 1 1g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata model_noise.txt inoise_spectrum onoise_spectrum
quit
.endc
