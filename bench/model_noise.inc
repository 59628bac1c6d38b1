* The amplifier's input-referred noise for the model, in amp_psrr's unity
* feedback. The 1 kohm's own noise is part of the figure.
VDDS vdds 0 {vdd}
VCM vcms 0 DC {vcm} AC 1
.include "amp_unity.inc"
.control
set num_threads=1
noise v(out) vcm dec 10 1 1g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata model_noise.txt inoise_spectrum onoise_spectrum
quit
.endc
