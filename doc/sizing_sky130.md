# Sizing, sky130

Written by `python -m paver size --kit sky130` from the device tables, with the cell netlist cells/schmitt_sky130.spice. The trip points are the fold points of the chain's transfer curve, where its slope reaches 1 + R2/R1, with R2 loading INV2. The delays come from an ngspice transient of the cell netlist with 1 ns edges into 100 fF, measured from the predicted trip point, and each 3-sigma figure is the root sum of squares of INV1's offset and the mismatch of R1/R2.

| Device | Units | W (um) | L (um) |
|---|---|---|---|
| INV1 nfet | 2 | 1 | 3.5 |
| INV1 pfet | 5 | 1.5 | 3.5 |
| INV2 nfet | 4 | 3 | 0.5 |
| INV2 pfet | 4 | 7.5 | 0.5 |
| R1 | 1 | 2.85 | 27.875 |
| R2 | 4 | 2.85 | 27.875 |

## Predicted figures

| Figure | Worst | Where | Limit | Margin |
|---|---|---|---|---|
| vh, lowest | 1.7950 V | sf, -40 C, 3.135 V | 1.75 V | 45.0 mV |
| vh, highest | 2.3279 V | fs, 125 C, 3.465 V | 2.4 V | 72.1 mV |
| vl, lowest | 1.0259 V | sf, -40 C, 3.135 V | 0.9 V | 125.9 mV |
| vl, highest | 1.5118 V | fs, 125 C, 3.465 V | 1.55 V | 38.2 mV |
| width, lowest | 0.7407 V | ff, 125 C, 3.135 V | 0.7 V | 40.7 mV |
| width, highest | 0.8485 V | ss, -40 C, 3.465 V | 0.95 V | 101.5 mV |
| delay_rise | 7.01 ns | ss, 125 C, 3.135 V | 10 ns | 2.99 ns |
| delay_fall | 5.78 ns | ss, 125 C, 3.135 V | 10 ns | 4.22 ns |
| vh 3 sigma | 11.3 mV | fs, 125 C, 3.465 V | 60 mV | 48.7 mV |

The delays are taken at the ss corner's nine conditions, where the cell is slowest. At tt, 27 C, 3.3 V the tool predicts VH 2.0466 V, VL 1.2458 V and a width of 0.8008 V. The ideal equations give VH 2.0625 V, VL 1.2375 V and a width of 0.8250 V for the reference design (3.3 V, 20 and 80 kOhm, Vinv = 1.65 V).

## Steps

- INV1 L = 3 um: centred at 4.89 pfet units for 2 nfet units; 2 nfet and 5 pfet units keep 29.8 mV to the VH and VL limits; smallest width with INV2 of 1 (0.7253 V), 2 (0.7328 V), 3 (0.7353 V), 4 (0.7365 V) units, at ff, 125 C, 3.135 V; with INV2 of 4 units the gains of INV1 and INV2 are 35.6 and 0.14 at the rising fold and 20.2 and 0.25 at the falling fold
- INV1 L = 4.5 um: centred at 5.03 pfet units for 2 nfet units; 2 nfet and 5 pfet units keep 45.6 mV to the VH and VL limits; smallest width with INV2 of 1 (0.7349 V), 2 (0.7424 V), 3 (0.7449 V), 4 (0.7461 V) units, at ff, 125 C, 3.135 V; with INV2 of 4 units the gains of INV1 and INV2 are 41.5 and 0.12 at the rising fold and 21.8 and 0.23 at the falling fold
- INV1 L = 3.5 um: centred at 4.93 pfet units for 2 nfet units; 2 nfet and 5 pfet units keep 36.6 mV to the VH and VL limits; smallest width with INV2 of 1 (0.7293 V), 2 (0.7369 V), 3 (0.7394 V), 4 (0.7407 V) units, at ff, 125 C, 3.135 V; with INV2 of 4 units the gains of INV1 and INV2 are 38.0 and 0.13 at the rising fold and 20.7 and 0.24 at the falling fold
- INV1 of 2 and 5 units at L = 3.5 um, INV2 of 4 and 4 units: delay 6.56 ns at ss, 3.135 V, gate area 54.2 um2
- INV1 of 4 and 10 units at L = 3.5 um, INV2 of 4 and 4 units: delay 7.56 ns at ss, 3.135 V, gate area 87.5 um2
- INV1 offset sigma 2.08 mV (100 copies at tt, 27 C, 3.3 V); R1/R2 sigma 1.710% for units of 1 by 9.425 um, 5.25% um
- R units 0.35 by 2.74 um: R1/R2 sigma 5.36%, VH 3 sigma at tt 68.4 mV, vh -13.5 mV past its limit after 3 sigma at sf, -40 C, 3.135 V, vl -24.4 mV past its limit after 3 sigma at fs, 125 C, 3.465 V, width -82.7 mV past its limit after 3 sigma at ff, 125 C, 3.135 V
- R units 0.69 by 6.34 um: R1/R2 sigma 2.51%, VH 3 sigma at tt 32.8 mV, vh 16.8 mV past its limit after 3 sigma at sf, -40 C, 3.135 V, vl 8.1 mV past its limit after 3 sigma at fs, 125 C, 3.465 V, width -17.1 mV past its limit after 3 sigma at ff, 125 C, 3.135 V
- R units 1.41 by 13.505 um: R1/R2 sigma 1.20%, VH 3 sigma at tt 17.1 mV, vh 29.8 mV past its limit after 3 sigma at sf, -40 C, 3.135 V, vl 22.3 mV past its limit after 3 sigma at fs, 125 C, 3.465 V, width 13.0 mV past its limit after 3 sigma at ff, 125 C, 3.135 V
- R units 2.85 by 27.875 um: R1/R2 sigma 0.59%, VH 3 sigma at tt 10.8 mV, vh 34.9 mV past its limit after 3 sigma at sf, -40 C, 3.135 V, vl 27.9 mV past its limit after 3 sigma at fs, 125 C, 3.465 V, width 27.1 mV past its limit after 3 sigma at ff, 125 C, 3.135 V
