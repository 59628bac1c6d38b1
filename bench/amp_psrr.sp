amp_psrr: supply rejection of the integrator amplifier, DC to 1 kHz
* inuso_core (trim code 0) with inuso_bias, the amplifier in unity feedback
* (out tied to inn, as in reset), inp at vcm through 1 kOhm; ac 1 on the
* supply source (through its 1 Ohm). ibias is a current source from vdd.
* Definition: in unity feedback v(out) = A_dd/(1 + A) v(vdd), where A is the
* differential gain and A_dd the gain from vdd to out; with a closed-loop gain
* of 1 this is also the input-referred supply error. So
*   psrr_db = 20*log10|v(vdd)/v(out)| = 20*log10|(1 + A)/A_dd|
*           (= 20*log10|A/A_dd|, the usual form, within 0.01 dB at A > 60 dB),
* and the figure is its lowest value between 1 Hz and 1 kHz.
.include ../spice/inuso_bias.spice
.include ../spice/inuso_core.spice
VDDS vdds 0 DC {vdd} AC 1
VCM vcms 0 {vcm}
.include amp_unity.inc
.control
set num_threads=1
save out vdd
ac dec 20 1 1k
let p = db(v(vdd)/v(out))
let psrr_db = vecmin(p)
print psrr_db
.endc
.end
