# Crossings, ihp-sg13g2

Every MOS corner (tt, ss, ff, sf, fs) against each resistor corner of the kit (typ, bcs, wcs), at -40 and 125 C and at 3.135 and 3.465 V, 60 conditions in all. Slow and cold and fast and hot at the low supply are among them. The hyst and tran benches ran through `signoff sim` on the extracted netlist with R and C that the kit's sign-off simulates, without mismatch, in the run at commit 94bcace. Written by `make crossings`, which CI does not run.

| Limit | Worst figure | Margin | Where |
|---|---|---|---|
| vh at least 1.75 V | 1.878 V | 0.1275 V | fs, res wcs, -40 C, 3.135 V |
| vh at most 2.4 V | 2.226 V | 0.1743 V | sf, res typ, 125 C, 3.465 V |
| vl at least 0.9 V | 1.111 V | 0.2106 V | fs, res wcs, -40 C, 3.135 V |
| vl at most 1.55 V | 1.406 V | 0.1444 V | sf, res bcs, 125 C, 3.465 V |
| width at least 0.7 V | 0.7404 V | 0.04035 V | ff, res bcs, 125 C, 3.135 V |
| width at most 0.95 V | 0.8475 V | 0.1025 V | ss, res wcs, -40 C, 3.465 V |
| delay_rise at most 10 ns | 6.515 ns | 3.485 ns | sf, res wcs, -40 C, 3.135 V |
| delay_fall at most 10 ns | 5.593 ns | 4.407 ns | fs, res wcs, -40 C, 3.135 V |
| tran_vh at most 30 mV | 7.663 mV | 22.34 mV | ss, res typ, 125 C, 3.465 V |
| tran_vl at most 30 mV | 7.691 mV | 22.31 mV | ss, res typ, 125 C, 3.465 V |
| bistable at least 2.8 V | 3.123 V | 0.3228 V | ss, res bcs, 125 C, 3.135 V |

Every row is met at every crossing.
