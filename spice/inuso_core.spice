* inuso_core: the integrator amplifier with its trim DAC, the cell that is
* drawn (layout/inuso_core.py). Hand-written. Its wiring comes from the
* extraction, so neither block carries estimated wire loads.
* Ports: inp, inn, out (amplifier), trim0..trim4 (trim code, two's
* complement, trim4 the sign), vbn (bias), vdd, vss.
.include inuso_amp.spice
.include inuso_trim.spice
.subckt inuso_core inp inn out trim0 trim1 trim2 trim3 trim4 vbn vdd vss
XAMP inp inn out x1 x2 vbn vdd vss inuso_amp
XTRIM trim0 trim1 trim2 trim3 trim4 vbn x1 x2 vdd vss inuso_trim
.ends inuso_core
