# Hysteresis study, ihp-sg13g2

Written by `make study` from cells/schmitt_ihp.spice. Each trip point is a plain ngspice .dc sweep of one cell, 5 mV coarse and then 1 mV fine, upward from where only the low state exists and downward from where only the high state exists. The netlist is the pre-layout schematic, without parasitics. signoff's rows run on the netlist that Magic extracts from the layout with wire resistance and capacitance (`parasitics = "rc"`). Magic's IHP technology gives poly, diffusion and NWell no sheet resistance, so the extracted resistors are those of the metals, the cuts and the substrate (3 kOhm/sq).

| Corner | Temp (C) | VDD (V) | VH (V) | VL (V) | Width (V) |
|---|---|---|---|---|---|
| tt | -40 | 3.135 | 1.9235 | 1.1555 | 0.7680 |
| tt | -40 | 3.3 | 2.0215 | 1.2155 | 0.8060 |
| tt | -40 | 3.465 | 2.1185 | 1.2765 | 0.8420 |
| tt | 27 | 3.135 | 1.9385 | 1.1765 | 0.7620 |
| tt | 27 | 3.3 | 2.0395 | 1.2405 | 0.7990 |
| tt | 27 | 3.465 | 2.1395 | 1.3055 | 0.8340 |
| tt | 125 | 3.135 | 1.9725 | 1.2225 | 0.7500 |
| tt | 125 | 3.3 | 2.0755 | 1.2915 | 0.7840 |
| tt | 125 | 3.465 | 2.1795 | 1.3595 | 0.8200 |
| ss | -40 | 3.135 | 1.9255 | 1.1545 | 0.7710 |
| ss | -40 | 3.3 | 2.0245 | 1.2145 | 0.8100 |
| ss | -40 | 3.465 | 2.1235 | 1.2755 | 0.8480 |
| ss | 27 | 3.135 | 1.9395 | 1.1725 | 0.7670 |
| ss | 27 | 3.3 | 2.0415 | 1.2375 | 0.8040 |
| ss | 27 | 3.465 | 2.1425 | 1.3015 | 0.8410 |
| ss | 125 | 3.135 | 1.9735 | 1.2175 | 0.7560 |
| ss | 125 | 3.3 | 2.0775 | 1.2855 | 0.7920 |
| ss | 125 | 3.465 | 2.1815 | 1.3545 | 0.8270 |
| ff | -40 | 3.135 | 1.9165 | 1.1535 | 0.7630 |
| ff | -40 | 3.3 | 2.0125 | 1.2135 | 0.7990 |
| ff | -40 | 3.465 | 2.1085 | 1.2725 | 0.8360 |
| ff | 27 | 3.135 | 1.9325 | 1.1775 | 0.7550 |
| ff | 27 | 3.3 | 2.0325 | 1.2405 | 0.7920 |
| ff | 27 | 3.465 | 2.1305 | 1.3045 | 0.8260 |
| ff | 125 | 3.135 | 1.9665 | 1.2255 | 0.7410 |
| ff | 125 | 3.3 | 2.0685 | 1.2925 | 0.7760 |
| ff | 125 | 3.465 | 2.1705 | 1.3605 | 0.8100 |
| sf | -40 | 3.135 | 1.9675 | 1.1985 | 0.7690 |
| sf | -40 | 3.3 | 2.0675 | 1.2605 | 0.8070 |
| sf | -40 | 3.465 | 2.1655 | 1.3225 | 0.8430 |
| sf | 27 | 3.135 | 1.9825 | 1.2195 | 0.7630 |
| sf | 27 | 3.3 | 2.0855 | 1.2855 | 0.8000 |
| sf | 27 | 3.465 | 2.1865 | 1.3515 | 0.8350 |
| sf | 125 | 3.135 | 2.0165 | 1.2665 | 0.7500 |
| sf | 125 | 3.3 | 2.1215 | 1.3355 | 0.7860 |
| sf | 125 | 3.465 | 2.2265 | 1.4055 | 0.8210 |
| fs | -40 | 3.135 | 1.8775 | 1.1105 | 0.7670 |
| fs | -40 | 3.3 | 1.9745 | 1.1695 | 0.8050 |
| fs | -40 | 3.465 | 2.0695 | 1.2285 | 0.8410 |
| fs | 27 | 3.135 | 1.8925 | 1.1325 | 0.7600 |
| fs | 27 | 3.3 | 1.9915 | 1.1945 | 0.7970 |
| fs | 27 | 3.465 | 2.0905 | 1.2575 | 0.8330 |
| fs | 125 | 3.135 | 1.9255 | 1.1785 | 0.7470 |
| fs | 125 | 3.3 | 2.0275 | 1.2455 | 0.7820 |
| fs | 125 | 3.465 | 2.1295 | 1.3125 | 0.8170 |

## Margins

| Limit | Smallest margin (mV) | Where |
|---|---|---|
| vh at least 1.75 V | 127.5 | fs, -40 C, 3.135 V |
| vh at most 2.4 V | 173.5 | sf, 125 C, 3.465 V |
| vl at least 0.9 V | 210.5 | fs, -40 C, 3.135 V |
| vl at most 1.55 V | 144.5 | sf, 125 C, 3.465 V |
| width at least 0.7 V | 41.0 | ff, 125 C, 3.135 V |
| width at most 0.95 V | 102.0 | ss, -40 C, 3.465 V |

## Mismatch

40 samples with the kit's mismatch models and seeds 1 to 40, at the typical condition and where each limit binds.

| Where | VH mean (V) | VH sigma (mV) | VL mean (V) | VL sigma (mV) | Width mean (V) | Width sigma (mV) |
|---|---|---|---|---|---|---|
| tt, 27 C, 3.3 V | 2.0386 | 4.12 | 1.2419 | 3.85 | 0.7967 | 6.03 |
| fs, -40 C, 3.135 V | 1.8773 | 3.94 | 1.1121 | 3.88 | 0.7652 | 5.89 |
| sf, 125 C, 3.465 V | 2.2260 | 4.34 | 1.4064 | 3.89 | 0.8196 | 6.20 |
| ff, 125 C, 3.135 V | 1.9657 | 3.99 | 1.2263 | 3.67 | 0.7394 | 5.60 |
