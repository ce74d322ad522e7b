# Resonator model

The core is modelled as the resonator it is: a gyrator between the tank node x and the
internal node y, with the negr's negative conductance on y and negx's on x, each limited by a
tanh. `resonator.va` holds the equations and `lanvara_core_model.spice` wraps them in a
subcircuit with the core's own ports, so the model takes the core's place under
`cells/lanvara.spice` while gm_in, out_buffer, the bias tree and the bench fixture stay
transistors. `python3 -m lanvara.model` fits the parameters from the extracted core at the
bench's corner and then runs the f0 comparison, compression and IIP3 on the model.

## Equations

Every value is per side of the half circuit. A side swings vx = V(xp, xn) / 2 and
vy = V(yp, yn) / 2, so a pair's Gm is that of one of its devices:

    i_x = d(c1 vx)/dt + g1 vx - gx vlimx tanh(vx / vlimx) - gm2 vlim2 tanh(vy / vlim2)
    i_y = d(cy vy)/dt + gy vy + gm1 vlim1 tanh(vx / vlim1) - gn vlimn tanh(vy / vlimn)

Here cy is c2 plus the band units whose pins are low plus the negr's capacitance cn, and gy is
g2 plus the band units' loss. The negr follows the Q code as a power law anchored at the code
of the fit, gn = gn_ref (code / code_ref)^gn_power and cn = cn_ref (code / code_ref)^cn_power,
and is off at code 0. The code and band pins are read against vdd / 2 with a smooth step, so the model has
no events.

The operating point stays with the transistors around the model. The model holds the x common
mode at the core's operating point and supplies the DC current that gm_in draws from each x,
both taken from the extracted core in the same run. The y common mode is held as well, and the
tree's ibias line sees about one diode at the core's own bias voltage. Note that vtune is not
read. The varactors stay at the vtune of the fit, which is the Q = 20 setting of the corner.

| parameter | meaning | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| c1, g1 | x capacitance and loss, negx apart | 137.0 fF, 0.607 mS | 139.1 fF, 0.546 mS | 140.2 fF, 0.614 mS | 135.6 fF, 0.651 mS |
| gx, vlimx | negx | 0.345 mS, 151 mV | 0.365 mS, 136 mV | 0.310 mS, 164 mV | 0.374 mS, 144 mV |
| c2, g2 | y at band 3, code 0 | 285.3 fF, 0.568 mS | 257.9 fF, 0.439 mS | 258.8 fF, 0.523 mS | 300.5 fF, 0.614 mS |
| cb0, cb1 | band units on y | 34.1, 69.3 fF | 34.2, 67.4 fF | 33.5, 66.1 fF | 36.7, 74.1 fF |
| gm1, vlim1 | pair 1, x onto y | 3.385 mS, 144 mV | 3.255 mS, 123 mV | 3.061 mS, 159 mV | 3.813 mS, 139 mV |
| gm2, vlim2 | pair 2, y onto x | 3.466 mS, 146 mV | 3.289 mS, 124 mV | 3.048 mS, 158 mV | 3.991 mS, 143 mV |
| gn_ref, cn_ref at code_ref | negr at the fitted code | 1.011 mS, -7.9 fF at 28 | 0.700 mS, -3.7 fF at 15 | 0.959 mS, -7.6 fF at 25 | 1.235 mS, -11.4 fF at 36 |
| gn_power, cn_power, vlimn | negr law and limit | 0.688, 0.881, 109 mV | 0.673, 0.993, 76 mV | 0.682, 0.918, 107 mV | 0.666, 0.845, 117 mV |
| vx0, ixp | x operating point, DC current into the core | 0.601 V, -165.7 uA | 0.656 V, -152.8 uA | 0.655 V, -162.3 uA | 0.563 V, -170.9 uA |

The folded g2 falls as band units switch on (gb0 and gb1 of about -5 and -11 uS at tt), because the
loop's lag is rotated into a larger C2.

## Fit

The extracted core is copied with y, the pairs' gates, the negr's gates and drains and negx's
gates brought out as ports. In the whole filter, with the fixture driving the code, band and
vtune pins, each of its ports sits behind a bias tee (1 H to the filter, 1 F to an AC source),
so gm_in, out_buffer and the bias tree keep their own operating point while the Y-parameters
are those of the core alone. skrf turns the single-ended four-port into the differential
two-port, and g + jwC is fitted to Y11 and Y22 within 5 percent of the filter's f0.

The gyrator's loop lags by about 2.5 degrees. The model's transconductances are real, so Y22
is rotated by that lag before its fit, which keeps the admittance at x that of the core and
shows up as less loss on y. Runs at the four bands and at codes 8, 16, 32, 48 and 63 give the
band units and the negr's law.

The DC transfers come from the same copy with x, y and the negr's drains held at their
operating point, each pair's gates swept about their bias. A tanh is fitted over half of its
Vlim, where the third-order term sets the shape, and the limit is moved from the gate to x or
y by the gate swing of the AC runs. Two checks guard the fit. The DC gm times the gate swing
must agree with |Y21| and |Y12| within 25 percent, and the fitted core with the filter's
measured load on x must resonate within 5 percent of the filter's f0, so a transconductance
or capacitance mis-scaled by 2 stops the bench.

Each corner uses the held Q = 20 setting of `benches/held_codes.spice` when it gives f0
within 5 MHz of 2.44 GHz and Q within 10 percent of 20. Any other corner gets its own setting
from the trim search, and bench.log says so.

## Commands

| command | prints | time at tt, one core |
|---|---|---|
| `python3 -m lanvara.model` | f0_err_pct, p1db_dbm, iip3_dbm | 3.3 min (4.6 to 7.9 min at the other corners, most of it the trim search) |
| `python3 -m lanvara.model compression` | output against available input power, -70 to -18 dBm in 2 dB steps | 4.8 min |
| `python3 -m lanvara.model codes` | f0 and Q at every code of every band, vtune of the fit | 2.4 min |

By hand each takes `--corner NAME --core build/extracted/lanvara_core_merged.spice`. P1dB is
interpolated from single tones at the model's f0, after 30 ns of settling over 20 ns of whole
periods on a 5 ps step. IIP3 is taken from two tones 5 MHz either side of f0, 15 dB below
P1dB, and bench.log gives the IM3 slope up to 10 dB below P1dB.

## Results

From the model bench of the CI run on a fresh clone of 3795e97 (merged extracted core; the
parameters above come from the same run's bench.log at each corner):

| corner | setting (band, vtune, code) | filter f0, Q | model f0, Q | f0_err_pct | p1db_dbm | iip3_dbm |
|---|---|---|---|---|---|---|
| tt | 3, 0.2319 V, 28 (held) | 2.4398 GHz, 21.20 | 2.4360 GHz, 20.64 | 0.16 | -47.47 | -42.85 |
| ss_cold | 3, 1.08 V, 15 (own) | 2.4221 GHz, 20.57 | 2.4176 GHz, 20.18 | 0.19 | -49.19 | -44.45 |
| ss_hot | 3, 1.08 V, 25 (own, nearest to 2.44 GHz) | 2.2566 GHz, 20.74 | 2.2529 GHz, 20.19 | 0.16 | -46.40 | -41.23 |
| ff_cold | 1, 0.1569 V, 36 (own) | 2.4399 GHz, 20.25 | 2.4359 GHz, 19.78 | 0.17 | -47.71 | -43.39 |

At ss_hot and ss_cold 2.44 GHz cannot be tuned in, so the figures there come from the trim
search's nearest setting. The model's Q is within 3 percent of the filter's at every corner.
Over the codes at tt (`make model-codes CORNER=tt` against the q_code curve of `make curves`,
both on 662fb39) it gives Q 3.54 at code 0, 20.6 at code 28 and 39.9 at code 32 against the
filter's 3.52, 21.2 and 42.2. On the design of 4b3d7ab, not compared since, its response
followed the filter's within 0.43 dB from 2.2 to 2.7 GHz at tt and ff_cold and read up to 1 dB
high below 1.5 GHz, because g and C are fitted near f0 only.

On the design of 4b3d7ab (scratch model runs), at tt's model P1dB the compression split as
0.60 dB from the gyrator's pairs, 0.45 dB from the negr and 0.23 dB from negx, when each
limited alone, and gm_in and out_buffer added 0.02 dB. At ss_cold the Q = 20 code is 15, so
the negr's tail is smallest and its limit lowest.

## Limits of the model

- The tanh shapes come from DC sweeps. On the design of 4b3d7ab, single tones through the
  extracted filter itself (5 ps transients) put its P1dB near -46.1 dBm at tt (0.67 dB at
  -48.1 dBm, 1.07 dB at -46.0 dBm) and near -46.7 dBm at ff_cold (0.88 dB at -47.2 dBm,
  1.42 dB at -45.0 dBm), where the model read -47.4 and -47.2 dBm, 0.5 to 1.3 dB low. Those
  tones were not run again on this design.
- The varactors are linear. Their C-V curve is steep at the held vtune, and the swing on y
  (about 20 mV a side at P1dB) moves their capacitance in the filter but not in the model.
- vtune is not followed, and the negr's vlimn is fitted at the setting's code only, although
  its tail current, and so its limit, grows with the code.
