# Crossings, sky130

Every MOS corner (tt, ss, ff, sf, fs) against each resistor corner of the kit (nom, low, high), at -40 and 125 C and at 3.135 and 3.465 V, 60 conditions in all. Slow and cold and fast and hot at the low supply are among them. The hyst and tran benches ran through `signoff sim` on the extracted netlist with R and C that the kit's sign-off simulates, without mismatch, in the run at commit 94bcace. Written by `make crossings`, which CI does not run.

| Limit | Worst figure | Margin | Where |
|---|---|---|---|
| vh at least 1.75 V | 1.795 V | 0.04549 V | sf, res nom, -40 C, 3.135 V |
| vh at most 2.4 V | 2.331 V | 0.06877 V | fs, res nom, 125 C, 3.465 V |
| vl at least 0.9 V | 1.026 V | 0.1258 V | sf, res nom, -40 C, 3.135 V |
| vl at most 1.55 V | 1.513 V | 0.03658 V | fs, res nom, 125 C, 3.465 V |
| width at least 0.7 V | 0.7404 V | 0.0404 V | ff, res nom, 125 C, 3.135 V |
| width at most 0.95 V | 0.8486 V | 0.1014 V | ss, res high, -40 C, 3.465 V |
| delay_rise at most 10 ns | 8.721 ns | 1.279 ns | ss, res high, 125 C, 3.135 V |
| delay_fall at most 10 ns | 7.184 ns | 2.816 ns | ss, res high, 125 C, 3.135 V |
| tran_vh at most 30 mV | 10.65 mV | 19.35 mV | sf, res nom, 125 C, 3.135 V |
| tran_vl at most 30 mV | 10.1 mV | 19.9 mV | ss, res high, 125 C, 3.135 V |
| bistable at least 2.8 V | 3.122 V | 0.3219 V | ss, res low, 125 C, 3.135 V |

Every row is met at every crossing.
