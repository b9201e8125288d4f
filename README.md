# paver

paver sizes, draws and characterises a resistor-feedback Schmitt trigger for 3.3 V mixed-signal blocks on IHP SG13G2 and SKY130. The trigger is two inverters in series. R1 (one unit) runs from the input to node `a`, INV1 drives node `m`, INV2 drives the non-inverting output, and R2 (four units in series) feeds the output back to `a`. The ideal thresholds are VH = Vinv (1 + R1/R2) and VL = VH - VDD R1/R2. The layout is written with klayout.db. signoff proves the DC trip points, the width, the delays, the triangle shifts and the bistable pair with ngspice on the extracted netlist at tt, ss, ff, sf and fs, at -40, 27 and 125 C and at 3.135, 3.3 and 3.465 V. The VH spread is measured from 40 mismatch samples at tt and 3.3 V, and at the three conditions where the VH, VL and width limits bind. The two prediction rows are not measured yet, because the sizing tool is not built.

| Port | Direction | Function |
|---|---|---|
| in | input | signal input |
| out | output | non-inverting output, rail to rail |
| vdd | supply | 3.3 V |
| vss | supply | ground and substrate |

## Requirements

- Python 3.11 with numpy, scipy, pandas, klayout and pytest
- ngspice 45, KLayout 0.30, Magic 8.3 and netgen
- the process kits under `$PDK_ROOT` (ihp-sg13g2, sky130A)
- the installed `signoff` command, which runs DRC, LVS, extraction and every specification row on the extracted netlist. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

## Layout

The transistors stand in two rows, the nfets below the pfets, and each row lies between two tie rows: a substrate tie under the nfets, a substrate and a well tie row between the two rows, and a well tie over the pfets. A row is at most as tall as keeps every point of its diffusion within 10 um of a tie of its kind (`tie_reach` in the kit description). The resistor array stands beside the transistors between two substrate strips as wide as the array. No routing metal crosses a resistor body, so every unit sees the same metal. Every Via1 and Via2 on vdd, vss and out has a second cut beside it, and every gate has at least two contacts. `make ties`, `make cuts` and `make centroid` check these properties in the GDS.

| Figure | commit 9937b58 | commit eb2ba81 |
|---|---|---|
| size | 30.26 x 29.70 um | 30.32 x 32.70 um |
| area | 898.72 um2 | 991.62 um2 |
| largest distance from nfet diffusion (N+) to a substrate tie | 4.70 um | 2.91 um |
| largest distance from pfet diffusion (P+) to a well tie | 18.11 um | 9.37 um |
| largest distance from a resistor body to a substrate tie | 34.32 um | 15.19 um |
| Via1 and Via2 on vdd, vss and out without a second cut | 42 | 0 |
| gates with a single contact | 4 | 0 |
| routing metal over a resistor body, least and most of the seven units | 0 and 5.12 um2 (Metal3) | 0 and 0 |

The distances are those printed by `python -m paver.layout.ties` on each GDS, the cuts are counted by `python -m paver.layout.cuts`, the metal over the units is printed by `python -m paver.layout.centroid` (Metal2 covered 1.42 um2 of one dummy and 0.27 um2 of the other at commit 9937b58), and the area is signoff's figure schmitt.area_um2.

## Extraction

signoff extracts the layout with Magic, wire resistance and capacitance both (`parasitics = "rc"` in signoff/schmitt_ihp.toml), and every row is simulated on that netlist. Magic's IHP technology gives poly, diffusion and NWell no sheet resistance, so the extracted resistors are those of the metals, the cuts and the substrate, which it takes at 3 kOhm/sq under the device and resistor bodies. The netlist holds resistors of up to 7.6 kOhm, which come from the reduction of Magic's resistor tree to a mesh or lie in that substrate. Solved as a network, the extraction of the layout of commit 9937b58 puts every device terminal on metal within 88 Ohm of its port (a, m and out within 65 Ohm, vdd within 37 Ohm), and only the bulk terminals of the nfets and resistors, reached through the substrate, lie up to 2.8 kOhm from vss. The study (`make study`) runs plain ngspice on the pre-layout schematic.

The worst figure of each row with capacitance alone and with R and C, from `signoff run signoff/schmitt_ihp.toml` on the tree of commit 94ed52d and from the same run with `parasitics = "c"` (spec rows only), is given below, with the same run on the tied layout of commit eb2ba81 (section Layout) in the last column.

| Row | C only | R and C | Where | R and C, eb2ba81 |
|---|---|---|---|---|
| vh, lowest | 1.8822 V | 1.8822 V | fs, -40 C, 3.135 V | 1.8822 V |
| vl, highest | 1.4044 V | 1.4047 V | sf, 125 C, 3.465 V | 1.4044 V |
| width, smallest | 0.74045 V | 0.73776 V | ff, 125 C, 3.135 V | 0.73994 V |
| vh_spread, sigma | 3.32 mV | 3.29 mV | tt, 3.3 V (27 C with C, -40 C with R and C) | 3.55 mV (125 C) |
| delay_rise | 6.573 ns | 6.548 ns | ss, -40 C, 3.135 V | 6.622 ns |
| delay_fall | 5.548 ns | 5.504 ns | ss, -40 C, 3.135 V | 5.585 ns |
| tran_vh | 6.569 mV | 6.591 mV | 125 C, 3.465 V (fs with C, ss with R and C) | 6.435 mV (ss, -40 C, 3.465 V) |
| tran_vl | 6.447 mV | 6.189 mV | ss, 125 C (3.3 V with C, 3.135 V with R and C) | 6.36 mV (ss, 125 C, 3.465 V) |
| bistable | 3.1179 V | 3.1161 V | ff, 125 C, 3.135 V | 3.1169 V |
| vh_low_3sigma | 1.8729 V | 1.8728 V | fs, -40 C, 3.135 V | 1.8727 V |
| vl_high_3sigma | 1.4165 V | 1.4168 V | sf, 125 C, 3.465 V | 1.4146 V |
| width_low_3sigma | 0.72328 V | 0.72206 V | ff, 125 C, 3.135 V | 0.72522 V |
| bistable_samples | 3.2851 V | 3.2836 V | tt, 125 C, 3.3 V, sample 19 | 3.2843 V (sample 3) |

The ramp moves up to 1 mV a time step and the two runs take different steps, so a difference of about 1 mV in a trip point is of the order of the bench's resolution. The width at ff, 125 C, 3.135 V is 2.7 mV smaller with R and C.

## Use

On a fresh machine, from the repository's root:

    make          # layouts, then sign-off of each kit
    make check    # pytest, then signoff run for each kit, then signoff/pending

`.ci/run` installs the Debian and Python packages that these need (Python packages go into a virtual environment under build/), builds the layouts, and runs `make check` with an empty HOME. It prints the wall time of each stage.

On a clean clone held to two cores of an 8-core machine (`taskset -c 0,1`), with an empty HOME and nothing else running, the run of 2026-12-25 at commit b819d79 took 1028 s: 15 s of installs and layout, 14 s of pytest, 703 s for the specification rows of schmitt_ihp and 296 s for its ten planted faults. The same run at commit 6ce6195, with capacitance extraction only, took 504 s (335 s of rows and 146 s of faults). On one core, one run of each deck at tt, 27 C, 3.3 V on the extractions of commit 94ed52d takes 2.9 s (hyst) and 7.6 s (tran) with R and C, against 2.25 s and 4.8 s with C only. SKY130 is not in the budget yet.

Other targets:

| Target | Result |
|---|---|
| `make layout` | build/gds/schmitt_ihp.gds |
| `make signoff` | `signoff run signoff/schmitt_ihp.toml` |
| `make centroid`, `make ties`, `make cuts` | the array's matching, the tie distances and the second cuts, checked in build/gds/schmitt_ihp.gds |
| `make test-agreement` | the study's .dc trip points against signoff's ramp at tt |
| `make study` | doc/study_ihp.md, the .dc study at every condition and the mismatch spread at the binding conditions |
| `make test` | pytest alone |
| `make pending` | prints signoff/pending |

Everything under build/ is generated and never committed.

## Status

The IHP SG13G2 cell is drawn, and signoff runs DRC, LVS, extraction and every row on it. Ten planted faults (tests/faults) are run by signoff on every IHP sign-off, and each must be caught: R2 moved to node m and R1 of two units (width row), both ramps upward (width row) with both study sweeps upward (the study's test), node a strapped to out and an R2 joint cut (LVS), a poly space cut (DRC), an end dummy deleted and both dummies tied to out (the centroid check, `make centroid`), and the tie rows between the nfets and the pfets removed (`make ties`). The generator refuses any w or l outside the limits of the kit description (src/paver/kits/ihp-sg13g2.toml) before it draws anything. The SKY130 cell, the device tables, the sizing tool, the views and the op-amps are not built yet. signoff/pending lists every unmet figure and every part still to be built.

The IHP sizes in cells/schmitt_ihp.spice are a first cut, chosen from plain ngspice .dc sweeps and transients of candidate sizings before the sizing tool exists. The sweeps that confirm the chosen sizes are in doc/study_ihp.md, written by `make study`.

| Device | Size |
|---|---|
| R1, R2 units | rhigh, w 2 um, l 28.12 um, 20.0 kOhm at tt |
| INV1 nfet | 2 units of 1 um / 3.5 um |
| INV1 pfet | 5 units of 1.5 um / 3.5 um |
| INV2 nfet | 2 units of 3 um / 0.45 um |
| INV2 pfet | 2 units of 7.5 um / 0.4 um |

The resistor units are 2 um wide, rather than the 1 um minimum of the plan. With 1 um units, 40 mismatch samples at ff, 125 C and 3.135 V (`python -m paver.hysteresis --samples 40` on the schematic of commit f9531f5) gave a width sigma of 11.8 mV. That is a 3-sigma spread of 35 mV against a corner margin of 40 mV. The 2 um units give 5.6 mV in doc/study_ihp.md.
