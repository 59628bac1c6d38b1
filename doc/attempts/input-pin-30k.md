# The input pin through 30 kΩ

The vin pin's source share (design review R20; the architecture's section
The input pin) is the mean effective input through R_s less that through the
bench's 1 kΩ, at the same corner and V_in. The aim was ±0.1 mV at 30 kΩ for
V_in = 0.15, 0.6 and 1.05 V at every corner, with 10 kΩ held within ±0.1 mV.
On the design as it stands the share at 30 kΩ is −1.15 mV (mod_veff, tt,
V_in 0.6 V, 128 counted clocks, schematic switch network, extracted core:
+0.166 mV through 1 kΩ, −0.988 mV through 30 kΩ), and the pin draws 96 nA.

## How the error arises

The vin switches close on p1d and the sample is taken 93.5 ns later, when p1
falls (tt). Charge that the pin gives up at turn-on recovers through R_s
with τ = R_s × C_pin, where C_pin is the 1 pF decoupling plus C_s and the
switches, about 1.25 pF. At 30 kΩ (τ = 37.5 ns) a charge taken at turn-on
leaves about 0.065 mV per fC on the sample, so ±0.1 mV needs the net
turn-on charge within about ±1.5 fC. Charge taken at turn-off, after rp has
opened, counts about 0.003 mV per fC at the next sample. A steady current
drawn through phase 1 counts R_s × I (0.03 mV per nA). C_s's own kick
cancels in the mean, since the left plates start on average from
V_REF × ones/N, which is the effective input.

We split the pin's charge by phase in a proxy deck (below). Through 1 kΩ the
pin gives up 13.1 fC in phase 1 and 6.5 fC after it at V_in 0.6 V, and
18.4 fC in phase 1 at 1.05 V (tt). Three parts make up the phase-1 charge:

- The bootstrap's draw through its bottom plate: the gate node's and the
  bottom plate's capacitance to ground (wiring, junctions) times their
  lift. The vin switches' own channel and overlap charge nets out of it,
  since the driver takes the gate's charge from vin while the channel takes
  its electrons from vin.
- The DAC switches' turn-off charge, which the left plates hold from p2d's
  fall and hand to the pin when the vin switches close. The 6 µm vref pfet
  gives much of it, so it grows with the share of q = 1 clocks, that
  is with V_in: halving that pfet moved the phase-1 charge by 1.7 fC at
  1.05 V (proxy, tt, attempt 2's netlist).
- At 85 C, a steady current through the bootstrap driver (leakage), which
  its bottom plate takes from vin through XMBS for the whole of phase 1:
  about 5 nA at ff_hot and 1.05 V, a plateau of −0.15 mV through 30 kΩ that
  no decoupling size removes. With the driver on a reservoir (attempt 2)
  the plateau is gone.

## The proxy deck

A scratch deck (not committed) holds the bias, the clock generator and
copies of inuso_sw at 1 kΩ, 10 kΩ and 30 kΩ, with sum and vo held at vcm and
a fixed q pattern whose mean is V_in/V_REF (1 in 8, alternate, 7 in 8). It
prints the mean of v(la) and v(lb) at p1's fall over 8 clocks after four to
six, each copy's value less the 1 kΩ copy's, and the 1 kΩ copy's charge by
phase (0.1 ns steps at most, reltol 1e-4, chgtol 1e-16, schematic switch
network). It costs 60 to 200 CPU-s a run. It does not see the vcm switch's
charge split when rp opens. It agrees with the modulator's benches within
0.02 mV below 0.2 mV of share, and reads −0.967 mV where mod_veff reads
−1.15 mV (tt, 0.6 V, unchanged design):

| Netlist | Corner | V_in | Proxy | Modulator bench |
|---|---|---|---|---|
| unchanged | tt | 0.6 V | −0.967 mV | −1.154 mV (mod_veff) |
| attempt 1, one unit | tt | 1.05 V | −0.057 mV | −0.067 mV (pin_source) |
| attempt 1, one unit | ff_hot | 1.05 V | −0.146 mV | −0.150 mV (mod_veff) |
| attempt 3 | tt | 1.05 V | +0.126 mV | +0.114 mV (mod_veff) |

## Attempt 1: less decoupling

A smaller decoupling shortens τ faster than it raises the kick.

| Decoupling | Bench | Corner | 30 kΩ share, V_in 0.15 / 0.6 / 1.05 V | mode_diff (cal_mc) |
|---|---|---|---|---|
| 2 units (250 fF) | proxy | tt | – / −0.110 / – mV | +0.020 to +0.074 mV, 3 samples at each corner |
| 1 unit (125 fF) | pin_source | tt | −0.047 / −0.055 / −0.067 mV | +0.020 to +0.086 mV, 3 samples at each corner |
| 1 unit | pin_source | ss_cold | −0.045 / −0.072 / −0.090 mV | |
| 1 unit | pin_source | ss_hot | −0.078 / −0.077 / −0.109 mV | |
| 1 unit | pin_source | ff_hot | +0.079 / −0.077 / −0.153 mV | +0.056 to +0.098 mV, 40 samples |
| 1 unit | mod_veff | ss_hot | – / – / −0.134 mV | |
| 1 unit | mod_veff | ff_hot | – / – / −0.150 mV | |

mod_veff read +0.053 and −0.080 mV through 1 kΩ and 30 kΩ at ss_hot, and
+0.283 and +0.133 mV at ff_hot. pin_source reads 8 decisions, and through
30 kΩ its window can scatter with the q pattern; with one unit τ is 12.6 ns,
C_s's residual at the sample is small, and the two agree. Through 10 kΩ one
unit reads −0.047 mV at ff_hot and 1.05 V (pin_source). The pin current is
that of the unchanged driver, 75, 94 and 119 nA at the three inputs
(pin_source, tt).

Two units miss at tt. One unit misses at ss_hot and ff_hot at 1.05 V, where
the pin has recovered from the kicks but sits on the leakage plateau: the
proxy's difference at ff_hot stays at −0.15 mV over the last 20 ns before
p1 falls.
Longer ground switches (L = 0.5 µm) left it at −0.146 mV. The softer vin
node also takes cal_mc's mode_diff at ff_hot from +0.024 to +0.078 mV (40
samples, CI clean clone at 694e122) to +0.056 to +0.098 mV, within
0.002 mV of its limit. charge_normal moved by −0.04 mV at most. Dropped.

## Attempt 2: the bootstrap's charge from a reservoir

The vin switches' driver (inuso_sw_bst) took its bottom plate from a node
vinr in place of vin: one MIM unit from vinr to vss, joined to vin by a
minimum transmission gate while the switches are open (avin low). The
driver's charge then comes from vin at turn-off, when the reservoir is
joined again.

Proxy, tt, V_in 0.6 V: +0.392 mV at 30 kΩ and +0.005 mV at 10 kΩ. Through
1 kΩ the pin now gives up −5.9 fC in phase 1 (it is pushed up) and 23.4 fC
after it, 17.5 fC a clock or 88 nA. With the driver's charge gone, the
switches' own channel and overlap charge and the DAC switches' charge push
the pin up at turn-on (−8.3 fC at 1.05 V with 4 units). Dropped.

## Attempt 3: reservoir, bootstrapped dummy pair, 4 units

To cancel that push, a pair of dummy switches (1/0.15 µm each, source and
drain on vin) took their gate from a second inuso_sw_bst driven by avin's
complement, also on vinr, so that they release their channel as the vin
switches form theirs. The decoupling went to 4 units (500 fF) to shorten τ
to 24 ns.

| Bench | Corner | V_in | 30 kΩ share | 10 kΩ share | Phase-1 charge (1 kΩ) | Pin current |
|---|---|---|---|---|---|---|
| proxy | tt | 0.15 V | −0.003 mV | | +0.4 fC | |
| proxy | tt | 0.6 V | +0.080 mV | | −1.9 fC | |
| proxy | tt | 1.05 V | +0.126 mV | −0.0003 mV | −4.1 fC | |
| mod_veff | tt | 1.05 V | +0.114 mV | | | 258 nA |

mod_veff read +0.106 mV through 1 kΩ and +0.220 mV through 30 kΩ. The
dummies release 4.2 fC at 1.05 V (attempt 2's phase-1 charge on 4 units less
this one's), about the switches' own share of the push; the DAC switches'
charge, which grows with V_in, is left. The pin current rose to 258 nA at
1.05 V against 119 nA with the unchanged driver (pin_source, tt, attempt
1's netlist), since the reservoir also feeds the dummies' driver. A transmission gate replaced by an ideal switch read the same
(+0.124 mV, proxy). Dropped, the third miss.

## Result

No change was kept; inuso_sw is as before. To meet 30 kΩ the pin must give
up within about ±1.5 fC net at turn-on with the 1 pF, and draw no steady
current in phase 1. The bootstrap's draw and its leakage come from vin, and
the DAC switches' charge (several fC at 1.05 V) reaches the pin whatever
drives the vin switches. A smaller decoupling shortens the recovery but
leaves the leakage and uses up the mode difference's margin at ff_hot.
sw_ron and int_step were not run on the three attempts, since none was
kept.

The proxy points at the next attempt: the reservoir of attempt 2 (no
phase-1 current from vin, so no leakage plateau) on less decoupling, where
the remaining push of 6 to 8 fC recovers within the phase. These are proxy
diagnostics at 1.05 V, the worst input so far, not attempts:

| Netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| reservoir, 1 unit | +0.015 mV | +0.040 mV | +0.054 mV | +0.000 mV |
| reservoir, 2 units | | +0.114 mV | +0.148 mV | +0.026 mV |

One unit would need mod_veff at every corner and V_in (the proxy does not
see the vcm switch's charge split when rp opens, which depends on R_s once
the vin node is soft) and cal_mc's mode_diff over 40 samples at ff_hot,
which one unit already takes to +0.098 mV without the reservoir.
