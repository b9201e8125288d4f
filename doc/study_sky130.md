# Hysteresis study, sky130

Written by `make study` from cells/schmitt_sky130.spice. Each trip point is a plain ngspice .dc sweep of one cell, 5 mV coarse and then 1 mV fine, upward from where only the low state exists and downward from where only the high state exists. The netlist is the pre-layout schematic, without parasitics. signoff's rows run on the netlist that Magic extracts from the layout with wire resistance and capacitance (`parasitics = "rc"`). Magic's sky130 technology extracts the sheet resistance of every conductor, from diffusion and poly to the metals.

| Corner | Temp (C) | VDD (V) | VH (V) | VL (V) | Width (V) |
|---|---|---|---|---|---|
| tt | -40 | 3.135 | 1.8895 | 1.1195 | 0.7700 |
| tt | -40 | 3.3 | 1.9985 | 1.1895 | 0.8090 |
| tt | -40 | 3.465 | 2.1065 | 1.2595 | 0.8470 |
| tt | 27 | 3.135 | 1.9375 | 1.1725 | 0.7650 |
| tt | 27 | 3.3 | 2.0475 | 1.2455 | 0.8020 |
| tt | 27 | 3.465 | 2.1565 | 1.3185 | 0.8380 |
| tt | 125 | 3.135 | 2.0115 | 1.2625 | 0.7490 |
| tt | 125 | 3.3 | 2.1235 | 1.3395 | 0.7840 |
| tt | 125 | 3.465 | 2.2355 | 1.4175 | 0.8180 |
| ss | -40 | 3.135 | 1.8835 | 1.1115 | 0.7720 |
| ss | -40 | 3.3 | 1.9925 | 1.1815 | 0.8110 |
| ss | -40 | 3.465 | 2.1015 | 1.2525 | 0.8490 |
| ss | 27 | 3.135 | 1.9315 | 1.1645 | 0.7670 |
| ss | 27 | 3.3 | 2.0425 | 1.2375 | 0.8050 |
| ss | 27 | 3.465 | 2.1525 | 1.3095 | 0.8430 |
| ss | 125 | 3.135 | 2.0065 | 1.2515 | 0.7550 |
| ss | 125 | 3.3 | 2.1195 | 1.3295 | 0.7900 |
| ss | 125 | 3.465 | 2.2325 | 1.4075 | 0.8250 |
| ff | -40 | 3.135 | 1.8955 | 1.1275 | 0.7680 |
| ff | -40 | 3.3 | 2.0035 | 1.1975 | 0.8060 |
| ff | -40 | 3.465 | 2.1115 | 1.2675 | 0.8440 |
| ff | 27 | 3.135 | 1.9425 | 1.1815 | 0.7610 |
| ff | 27 | 3.3 | 2.0525 | 1.2545 | 0.7980 |
| ff | 27 | 3.465 | 2.1615 | 1.3275 | 0.8340 |
| ff | 125 | 3.135 | 2.0165 | 1.2745 | 0.7420 |
| ff | 125 | 3.3 | 2.1275 | 1.3515 | 0.7760 |
| ff | 125 | 3.465 | 2.2375 | 1.4295 | 0.8080 |
| sf | -40 | 3.135 | 1.7955 | 1.0255 | 0.7700 |
| sf | -40 | 3.3 | 1.9035 | 1.0955 | 0.8080 |
| sf | -40 | 3.465 | 2.0105 | 1.1655 | 0.8450 |
| sf | 27 | 3.135 | 1.8415 | 1.0785 | 0.7630 |
| sf | 27 | 3.3 | 1.9515 | 1.1515 | 0.8000 |
| sf | 27 | 3.465 | 2.0605 | 1.2245 | 0.8360 |
| sf | 125 | 3.135 | 1.9155 | 1.1695 | 0.7460 |
| sf | 125 | 3.3 | 2.0265 | 1.2475 | 0.7790 |
| sf | 125 | 3.465 | 2.1385 | 1.3255 | 0.8130 |
| fs | -40 | 3.135 | 1.9845 | 1.2135 | 0.7710 |
| fs | -40 | 3.3 | 2.0935 | 1.2845 | 0.8090 |
| fs | -40 | 3.465 | 2.2025 | 1.3545 | 0.8480 |
| fs | 27 | 3.135 | 2.0325 | 1.2675 | 0.7650 |
| fs | 27 | 3.3 | 2.1435 | 1.3405 | 0.8030 |
| fs | 27 | 3.465 | 2.2535 | 1.4135 | 0.8400 |
| fs | 125 | 3.135 | 2.1075 | 1.3565 | 0.7510 |
| fs | 125 | 3.3 | 2.2205 | 1.4345 | 0.7860 |
| fs | 125 | 3.465 | 2.3315 | 1.5115 | 0.8200 |

## Margins

| Limit | Smallest margin (mV) | Where |
|---|---|---|
| vh at least 1.75 V | 45.5 | sf, -40 C, 3.135 V |
| vh at most 2.4 V | 68.5 | fs, 125 C, 3.465 V |
| vl at least 0.9 V | 125.5 | sf, -40 C, 3.135 V |
| vl at most 1.55 V | 38.5 | fs, 125 C, 3.465 V |
| width at least 0.7 V | 42.0 | ff, 125 C, 3.135 V |
| width at most 0.95 V | 101.0 | ss, -40 C, 3.465 V |

## Mismatch

40 samples with the kit's mismatch models and seeds 1 to 40, at the typical condition and where each limit binds.

| Where | VH mean (V) | VH sigma (mV) | VL mean (V) | VL sigma (mV) | Width mean (V) | Width sigma (mV) |
|---|---|---|---|---|---|---|
| tt, 27 C, 3.3 V | 2.0480 | 3.67 | 1.2460 | 3.56 | 0.8019 | 5.38 |
| sf, -40 C, 3.135 V | 1.7959 | 3.35 | 1.0261 | 3.58 | 0.7698 | 5.12 |
| fs, 125 C, 3.465 V | 2.3325 | 3.99 | 1.5125 | 3.41 | 0.8201 | 5.53 |
| ff, 125 C, 3.135 V | 2.0171 | 3.54 | 1.2746 | 3.26 | 0.7425 | 4.86 |
