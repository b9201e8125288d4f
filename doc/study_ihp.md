# Hysteresis study, ihp-sg13g2

Written by `make study` from cells/schmitt_ihp.spice. Each trip point is a plain ngspice .dc sweep of one cell, 5 mV coarse and then 1 mV fine, upward from where only the low state exists and downward from where only the high state exists. The netlist is the pre-layout schematic, without parasitics. signoff's rows run on the netlist that Magic extracts from the layout with wire resistance and capacitance (`parasitics = "rc"`). Magic's IHP technology gives poly, diffusion and NWell no sheet resistance, so the extracted resistors are those of the metals, the cuts and the substrate (3 kOhm/sq).

| Corner | Temp (C) | VDD (V) | VH (V) | VL (V) | Width (V) |
|---|---|---|---|---|---|
| tt | -40 | 3.135 | 1.9285 | 1.1595 | 0.7690 |
| tt | -40 | 3.3 | 2.0265 | 1.2205 | 0.8060 |
| tt | -40 | 3.465 | 2.1245 | 1.2805 | 0.8440 |
| tt | 27 | 3.135 | 1.9405 | 1.1785 | 0.7620 |
| tt | 27 | 3.3 | 2.0415 | 1.2425 | 0.7990 |
| tt | 27 | 3.465 | 2.1415 | 1.3065 | 0.8350 |
| tt | 125 | 3.135 | 1.9715 | 1.2225 | 0.7490 |
| tt | 125 | 3.3 | 2.0755 | 1.2905 | 0.7850 |
| tt | 125 | 3.465 | 2.1785 | 1.3585 | 0.8200 |
| ss | -40 | 3.135 | 1.9305 | 1.1585 | 0.7720 |
| ss | -40 | 3.3 | 2.0305 | 1.2195 | 0.8110 |
| ss | -40 | 3.465 | 2.1295 | 1.2805 | 0.8490 |
| ss | 27 | 3.135 | 1.9415 | 1.1745 | 0.7670 |
| ss | 27 | 3.3 | 2.0435 | 1.2395 | 0.8040 |
| ss | 27 | 3.465 | 2.1455 | 1.3035 | 0.8420 |
| ss | 125 | 3.135 | 1.9725 | 1.2175 | 0.7550 |
| ss | 125 | 3.3 | 2.0775 | 1.2855 | 0.7920 |
| ss | 125 | 3.465 | 2.1815 | 1.3545 | 0.8270 |
| ff | -40 | 3.135 | 1.9215 | 1.1575 | 0.7640 |
| ff | -40 | 3.3 | 2.0175 | 1.2175 | 0.8000 |
| ff | -40 | 3.465 | 2.1135 | 1.2765 | 0.8370 |
| ff | 27 | 3.135 | 1.9345 | 1.1785 | 0.7560 |
| ff | 27 | 3.3 | 2.0335 | 1.2415 | 0.7920 |
| ff | 27 | 3.465 | 2.1325 | 1.3055 | 0.8270 |
| ff | 125 | 3.135 | 1.9645 | 1.2245 | 0.7400 |
| ff | 125 | 3.3 | 2.0675 | 1.2925 | 0.7750 |
| ff | 125 | 3.465 | 2.1695 | 1.3595 | 0.8100 |
| sf | -40 | 3.135 | 1.9725 | 1.2035 | 0.7690 |
| sf | -40 | 3.3 | 2.0725 | 1.2645 | 0.8080 |
| sf | -40 | 3.465 | 2.1715 | 1.3265 | 0.8450 |
| sf | 27 | 3.135 | 1.9845 | 1.2215 | 0.7630 |
| sf | 27 | 3.3 | 2.0865 | 1.2865 | 0.8000 |
| sf | 27 | 3.465 | 2.1885 | 1.3525 | 0.8360 |
| sf | 125 | 3.135 | 2.0155 | 1.2655 | 0.7500 |
| sf | 125 | 3.3 | 2.1205 | 1.3345 | 0.7860 |
| sf | 125 | 3.465 | 2.2255 | 1.4045 | 0.8210 |
| fs | -40 | 3.135 | 1.8825 | 1.1155 | 0.7670 |
| fs | -40 | 3.3 | 1.9795 | 1.1745 | 0.8050 |
| fs | -40 | 3.465 | 2.0755 | 1.2335 | 0.8420 |
| fs | 27 | 3.135 | 1.8945 | 1.1335 | 0.7610 |
| fs | 27 | 3.3 | 1.9935 | 1.1965 | 0.7970 |
| fs | 27 | 3.465 | 2.0925 | 1.2595 | 0.8330 |
| fs | 125 | 3.135 | 1.9255 | 1.1785 | 0.7470 |
| fs | 125 | 3.3 | 2.0275 | 1.2445 | 0.7830 |
| fs | 125 | 3.465 | 2.1295 | 1.3115 | 0.8180 |

## Margins

| Limit | Smallest margin (mV) | Where |
|---|---|---|
| vh at least 1.75 V | 132.5 | fs, -40 C, 3.135 V |
| vh at most 2.4 V | 174.5 | sf, 125 C, 3.465 V |
| vl at least 0.9 V | 215.5 | fs, -40 C, 3.135 V |
| vl at most 1.55 V | 145.5 | sf, 125 C, 3.465 V |
| width at least 0.7 V | 40.0 | ff, 125 C, 3.135 V |
| width at most 0.95 V | 101.0 | ss, -40 C, 3.465 V |

## Mismatch

40 samples with the kit's mismatch models and seeds 1 to 40, at the typical condition and where each limit binds.

| Where | VH mean (V) | VH sigma (mV) | VL mean (V) | VL sigma (mV) | Width mean (V) | Width sigma (mV) |
|---|---|---|---|---|---|---|
| tt, 27 C, 3.3 V | 2.0408 | 3.89 | 1.2435 | 3.85 | 0.7973 | 5.99 |
| fs, -40 C, 3.135 V | 1.8823 | 3.72 | 1.1164 | 3.68 | 0.7658 | 5.71 |
| sf, 125 C, 3.465 V | 2.2252 | 4.23 | 1.4056 | 3.75 | 0.8196 | 6.15 |
| ff, 125 C, 3.135 V | 1.9644 | 3.86 | 1.2257 | 3.63 | 0.7387 | 5.58 |
