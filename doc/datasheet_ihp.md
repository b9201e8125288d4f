<!-- written by python -m paver.views.datasheet --kit ihp-sg13g2 -->
# Schmitt trigger `schmitt`, IHP SG13G2

The `schmitt` cell is a non-inverting Schmitt trigger built from two inverters and two resistors. R1 joins `in` to node `a`, the first inverter drives `m` from `a` and the second drives `out` from `m`. R2 feeds `out` back to `a`, which moves the input level at which the first inverter switches, so the rising trip point VH lies above the falling trip point VL. The inverters use `sg13_hv_nmos` and `sg13_hv_pmos` and the resistors are `rhigh` units.

## Pins

| Pin | Direction | Function |
|---|---|---|
| in | input | Input |
| out | output | Non-inverting output, rail to rail |
| vdd | power | 3.3 V supply |
| vss | ground | Ground and substrate |

## Electrical characteristics

Every value was simulated on the netlist extracted from the layout. Min and max are taken over 45 conditions, which are the corners tt, ss, ff, sf and fs at -40, 27 and 125 C and at 3.135, 3.3 and 3.465 V. Typical is tt at 27 C and 3.3 V.

| Parameter | Row | Min | Typ | Max | Spec min | Spec max | Unit |
|---|---|---|---|---|---|---|---|
| Rising trip point, DC | `vh` | 1.8776 | 2.0389 | 2.2257 | 1.75 | 2.4 | V |
| Falling trip point, DC | `vl` | 1.1113 | 1.2409 | 1.4046 | 0.9 | 1.55 | V |
| Hysteresis width VH - VL | `width` | 0.74035 | 0.79807 | 0.84745 | 0.7 | 0.95 | V |
| Input trip to output, rising, 100 fF load | `delay_rise` | 4.228 | 5.248 | 6.34 |  | 10 | ns |
| Input trip to output, falling, 100 fF load | `delay_fall` | 3.746 | 4.564 | 5.556 |  | 10 | ns |
| Rising trip at a 10 kHz triangle against the DC trip | `tran_vh` | 5.293 | 7.055 | 7.587 |  | 30 | mV |
| Falling trip at a 10 kHz triangle against the DC trip | `tran_vl` | 4.706 | 5.995 | 7.725 |  | 30 | mV |
| Two stable states at vin 1.65 V from opposite nodesets | `bistable` | 3.1256 | 3.2948 | 3.4611 | 2.8 |  | V |

*Sign-off run: clean-clone CI run at commit 724cebc.*

### Mismatch

These rows come from 40 mismatch samples at each condition shown. A 3-sigma row gives the mean less or plus three standard deviations, whichever its limit bounds, and a sigma row gives the standard deviation. The mismatch at the supply extremes (3.135 V and 3.465 V) is reported in the Mismatch section of *Hysteresis study, ihp-sg13g2*.

| Parameter | Row | Conditions | Value | Spec min | Spec max | Unit |
|---|---|---|---|---|---|---|
| VH mean less 3 sigma, 40 samples, where VH is lowest | `vh_low_3sigma` | fs, -40 C, 3.135 V, 3sigma of 40 samples | 1.8649 | 1.75 |  | V |
| VL mean plus 3 sigma, 40 samples, where VL is highest | `vl_high_3sigma` | sf, 125 C, 3.465 V, 3sigma of 40 samples | 1.4171 |  | 1.55 | V |
| Width mean less 3 sigma, 40 samples, where the width is smallest | `width_low_3sigma` | ff, 125 C, 3.135 V, 3sigma of 40 samples | 0.72439 | 0.7 |  | V |
| Sigma of VH, 40-run Monte Carlo: a 3-sigma spread of at most 60 mV | `vh_spread` | tt, -40 C, 3.3 V, sigma of 40 samples | 0.0041897 |  | 0.02 | V |
| Sigma of VH, 40-run Monte Carlo: a 3-sigma spread of at most 60 mV | `vh_spread` | tt, 27 C, 3.3 V, sigma of 40 samples | 0.0042646 |  | 0.02 | V |
| Sigma of VH, 40-run Monte Carlo: a 3-sigma spread of at most 60 mV | `vh_spread` | tt, 125 C, 3.3 V, sigma of 40 samples | 0.0043326 |  | 0.02 | V |

*Sign-off run: clean-clone CI run at commit 724cebc.*

### Input

| Parameter | Value | Unit | Conditions |
|---|---|---|---|
| Input current into `in`, largest before the rising trip | 35.69 | uA | ff, 125 C, 3.465 V |
| Input current out of `in`, largest before the falling trip | 34.36 | uA | ff, 125 C, 3.465 V |
| Source resistance, largest with VH, VL and the width inside their limits less 3 sigma, at every condition | 1.7 | kOhm | ff, 125 C, 3.465 V |
| VH change per kOhm of source resistance, largest | 35 | mV/kOhm | ff, 125 C, 3.465 V |
| VL change per kOhm of source resistance, largest in magnitude | -34 | mV/kOhm | ff, 125 C, 3.465 V |
| Width change per kOhm of source resistance, largest | 69 | mV/kOhm | ff, 125 C, 3.465 V |

The input reaches `out` through R1 and R2 in series, so a driver must source current into `in` before the rising trip and sink it before the falling trip. The delay rows above hold for a 100 fF load and 1 ns input edges from rail to rail. The delay from the input's crossing of the trip point grows with the input's edge time, because the loop's regeneration at the fold starts slowly, so these rows do not bound the delay after a slower edge. On IHP SG13G2 the delay after a slow edge can be longer than 10 ns. The source resistance row is found with the nominal models at every condition, against the limits of VH, VL and the width narrowed by three standard deviations of 40 mismatch samples at tt, 27 C and 3.3 V.

*Characterised by python -m paver.views.characterise on build/extracted/ihp/schmitt.spice, whose SHA-256 begins 8aeefa8c8a5885c2.*

### Supply current

| Parameter | Value | Unit | Conditions |
|---|---|---|---|
| Supply current, input at a rail | 0.004264 | uA | ff, 125 C, 3.465 V |
| Supply current, input 0.4 V inside a rail on its own branch (0.4 V with out low, VDD - 0.4 V with out high), the larger | 6.682 | uA | ff, 125 C, 3.465 V |
| Supply current, input at VDD/2 inside the window, on the branch that draws more | 50.33 | uA | ff, 125 C, 3.465 V |

The supply current is that drawn from `vdd`. In the high state the current of the input network also flows from `vdd` through INV2, R2 and R1 into the driver, so it is part of the near-rail row.

*Characterised by python -m paver.views.characterise on build/extracted/ihp/schmitt.spice, whose SHA-256 begins 8aeefa8c8a5885c2.*

## Transfer characteristic

The loop shows the output against the input for an upward and a downward .dc sweep at tt, 27 C and 3.3 V. The dotted lines mark the typical VH and VL of the sign-off run.

![Hysteresis loop](datasheet_ihp/loop.svg)

*Loop: characterised by python -m paver.views.characterise on build/extracted/ihp/schmitt.spice, whose SHA-256 begins 8aeefa8c8a5885c2. Dotted lines: sign-off run clean-clone CI run at commit 724cebc.*

### Trip points against temperature

VH and VL are plotted against temperature with a colour for each corner and a line style for each supply, and their limits are drawn as horizontal lines.

![VH and VL against temperature](datasheet_ihp/vhvl_temperature.svg)

*Sign-off run: clean-clone CI run at commit 724cebc.*

### Mismatch histogram

The histograms show VH and VL of 40 mismatch samples at tt, 27 C and 3.3 V.

![Mismatch histogram](datasheet_ihp/histogram.svg)

*Characterised by python -m paver.views.characterise on build/extracted/ihp/schmitt.spice, whose SHA-256 begins 8aeefa8c8a5885c2.*

## Layout

The area is that of the bounding box of the cell.

| Parameter | Value | Spec max | Unit |
|---|---|---|---|
| Layout area | 1069.9 | 3000 | um2 |
| Width | 31.12 | | um |
| Height | 34.38 | | um |

*Sign-off run: clean-clone CI run at commit 724cebc.*

![Layout](datasheet_ihp/layout.svg)

*Layout signed off in run clean-clone CI run at commit 724cebc.*
