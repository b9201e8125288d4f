# Sizing, ihp-sg13g2

Written by `python -m paver size --kit ihp-sg13g2` from the device tables, with the cell netlist cells/schmitt_ihp.spice. The trip points are the fold points of the chain's transfer curve, where its slope reaches 1 + R2/R1, with R2 loading INV2. The delays come from an ngspice transient of the cell netlist with 1 ns edges into 100 fF, measured from the predicted trip point, and each 3-sigma figure is the root sum of squares of INV1's offset and the mismatch of R1/R2.

| Device | Units | W (um) | L (um) |
|---|---|---|---|
| INV1 nfet | 2 | 1 | 3 |
| INV1 pfet | 5 | 1.5 | 3 |
| INV2 nfet | 4 | 3 | 0.45 |
| INV2 pfet | 4 | 7.5 | 0.4 |
| R1 | 1 | 2 | 28.12 |
| R2 | 4 | 2 | 28.12 |

## Predicted figures

| Figure | Worst | Where | Limit | Margin |
|---|---|---|---|---|
| vh, lowest | 1.8777 V | fs, -40 C, 3.135 V | 1.75 V | 127.7 mV |
| vh, highest | 2.2258 V | sf, 125 C, 3.465 V | 2.4 V | 174.2 mV |
| vl, lowest | 1.1109 V | fs, -40 C, 3.135 V | 0.9 V | 210.9 mV |
| vl, highest | 1.4046 V | sf, 125 C, 3.465 V | 1.55 V | 145.4 mV |
| width, lowest | 0.7410 V | ff, 125 C, 3.135 V | 0.7 V | 41.0 mV |
| width, highest | 0.8480 V | ss, -40 C, 3.465 V | 0.95 V | 102.0 mV |
| delay_rise | 6.29 ns | ss, 125 C, 3.135 V | 10 ns | 3.71 ns |
| delay_fall | 5.49 ns | ss, -40 C, 3.135 V | 10 ns | 4.51 ns |
| vh 3 sigma | 12.3 mV | sf, 125 C, 3.465 V | 60 mV | 47.7 mV |

The delays are taken at the ss corner's nine conditions, where the cell is slowest. At tt, 27 C, 3.3 V the tool predicts VH 2.0391 V, VL 1.2405 V and a width of 0.7986 V. The ideal equations give VH 2.0625 V, VL 1.2375 V and a width of 0.8250 V for the reference design (3.3 V, 20 and 80 kOhm, Vinv = 1.65 V).

## Steps

- INV1 L = 3 um: centred at 5.12 pfet units for 2 nfet units; 2 nfet and 5 pfet units keep 127.3 mV to the VH and VL limits; smallest width with INV2 of 1 (0.7315 V), 2 (0.7378 V), 3 (0.7399 V), 4 (0.7410 V) units, at ff, 125 C, 3.135 V; with INV2 of 4 units the gains of INV1 and INV2 are 31.5 and 0.16 at the rising fold and 20.6 and 0.24 at the falling fold
- INV1 L = 1.5 um: centred at 5.34 pfet units for 2 nfet units; 3 nfet and 8 pfet units keep 100.5 mV to the VH and VL limits; smallest width with INV2 of 1 (0.7145 V), 2 (0.7209 V), 3 (0.7230 V), 4 (0.7241 V) units, at ff, 125 C, 3.135 V; with INV2 of 4 units the gains of INV1 and INV2 are 27.7 and 0.18 at the rising fold and 17.7 and 0.28 at the falling fold
- INV1 L = 2 um: centred at 5.23 pfet units for 2 nfet units; 3 nfet and 8 pfet units keep 110.0 mV to the VH and VL limits; smallest width with INV2 of 1 (0.7229 V), 2 (0.7293 V), 3 (0.7314 V), 4 (0.7324 V) units, at ff, 125 C, 3.135 V; with INV2 of 4 units the gains of INV1 and INV2 are 29.8 and 0.17 at the rising fold and 18.8 and 0.27 at the falling fold
- INV1 L = 2.5 um: centred at 5.17 pfet units for 2 nfet units; 2 nfet and 5 pfet units keep 119.3 mV to the VH and VL limits; smallest width with INV2 of 1 (0.7283 V), 2 (0.7346 V), 3 (0.7367 V), 4 (0.7377 V) units, at ff, 125 C, 3.135 V; with INV2 of 4 units the gains of INV1 and INV2 are 30.4 and 0.16 at the rising fold and 20.1 and 0.25 at the falling fold
- INV1 of 2 and 5 units at L = 3 um, INV2 of 4 and 4 units: delay 6.29 ns at ss, 3.135 V, gate area 45.9 um2
- INV1 of 4 and 10 units at L = 3 um, INV2 of 4 and 4 units: delay 8.89 ns at ss, 3.135 V, gate area 74.4 um2
- INV1 offset sigma 1.70 mV (100 copies at tt, 27 C, 3.3 V); R1/R2 sigma 1.632% for units of 1 by 13.42 um, 5.98% um
- R units 0.5 by 6.08 um: R1/R2 sigma 3.43%, VH 3 sigma at tt 42.8 mV, vh 88.4 mV past its limit after 3 sigma at fs, -40 C, 3.135 V, vl 103.3 mV past its limit after 3 sigma at sf, 125 C, 3.465 V, width -37.4 mV past its limit after 3 sigma at ff, 125 C, 3.135 V
- R units 0.7 by 9.015 um: R1/R2 sigma 2.38%, VH 3 sigma at tt 30.1 mV, vh 100.0 mV past its limit after 3 sigma at fs, -40 C, 3.135 V, vl 115.8 mV past its limit after 3 sigma at sf, 125 C, 3.465 V, width -13.4 mV past its limit after 3 sigma at ff, 125 C, 3.135 V
- R units 1 by 13.42 um: R1/R2 sigma 1.63%, VH 3 sigma at tt 21.1 mV, vh 108.2 mV past its limit after 3 sigma at fs, -40 C, 3.135 V, vl 124.6 mV past its limit after 3 sigma at sf, 125 C, 3.465 V, width 3.7 mV past its limit after 3 sigma at ff, 125 C, 3.135 V
- R units 1.41 by 19.45 um: R1/R2 sigma 1.14%, VH 3 sigma at tt 15.5 mV, vh 113.3 mV past its limit after 3 sigma at fs, -40 C, 3.135 V, vl 130.1 mV past its limit after 3 sigma at sf, 125 C, 3.465 V, width 14.9 mV past its limit after 3 sigma at ff, 125 C, 3.135 V
- R units 2 by 28.12 um: R1/R2 sigma 0.80%, VH 3 sigma at tt 11.7 mV, vh 116.6 mV past its limit after 3 sigma at fs, -40 C, 3.135 V, vl 133.8 mV past its limit after 3 sigma at sf, 125 C, 3.465 V, width 22.8 mV past its limit after 3 sigma at ff, 125 C, 3.135 V
