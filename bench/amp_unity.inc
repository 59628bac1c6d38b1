* inuso_core (trim code 0) with inuso_bias in unity feedback (out tied to
* inn, as in reset), inp at vcm through the 1 kOhm that vcm has in the
* modulator, vdd through 1 Ohm, ibias a current source from vdd. The
* including deck supplies vdds and vcms with its own ac source.
RVDD vdds vdd 1
IB vdd ibias {ibias}
XB ibias vbn vdd 0 inuso_bias
RCM vcms inp 1k
XC inp out out 0 0 0 0 0 vbn vdd 0 inuso_core
* comparator input: nfet gate W/L = 4/0.5 and 10 fF of wire
XL 0 out 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWL out 0 10f
