# Design notes

These notes hold the layout and extraction figures, the device tables, the sizing, the benches and the run history of the Schmitt trigger, each figure with the run that made it. The README gives the block, its use and the latest results.

## Layout

The transistors stand in two rows, the nfets below the pfets, and each row lies between two tie rows: a substrate tie under the nfets, a substrate and a well tie row between the two rows, and a well tie over the pfets. A row is at most as tall as keeps every point of its diffusion within the kit's tie reach of a tie of its kind (`tie_reach` in the kit description, 10 um on IHP). The resistor array stands beside the transistors between two substrate strips as wide as the array. No routing metal crosses a resistor body, so every unit sees the same metal. Every via of the routing on vdd, vss and out has a second cut beside it, and every gate has at least two contacts. `make ties`, `make cuts` and `make centroid` check these properties in the GDS.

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

On SKY130 the same generator places the same rows, ties and array. The nfet_g5v0d10v5 and pfet_g5v0d10v5 transistors, the res_xhigh_po units, the taps and the vias are drawn by src/paver/layout/primitives_sky130.py from the rules of the kit's Magic and KLayout technology files, each value named by its rule in src/paver/kits/sky130.toml. The tie reach there is 15 um (LU.2 and LU.3 of Magic's full rules). The routing runs on met2 and met3 above met1. The figures of build/gds/schmitt_sky130.gds at commit 8452435, from the same commands:

| Figure | SKY130, commit 8452435 |
|---|---|
| size | 23.30 x 23.38 um |
| area | 544.75 um2 |
| largest distance from nfet diffusion to a substrate tap | 2.67 um |
| largest distance from pfet diffusion to a well tap | 7.36 um |
| largest distance from a resistor body to a substrate tap | 9.66 um |
| mcon, via1 and via2 on vdd, vss and out without a second cut | 0 |
| gates with a single contact | 0 |

The tool-sized cells (section Sizing) of commit 5e5eb98, from the same commands and signoff's area:

| Figure | IHP SG13G2 | SKY130 |
|---|---|---|
| size | 31.12 x 34.38 um | 32.84 x 35.55 um |
| area | 1069.91 um2 | 1167.63 um2 |
| largest distance from nfet diffusion to a substrate tie | 4.70 um | 4.25 um |
| largest distance from pfet diffusion to a well tie | 9.37 um | 8.89 um |
| largest distance from a resistor body to a substrate tie | 15.19 um | 16.84 um |
| vias on vdd, vss and out without a second cut, gates with a single contact | 0, 0 | 0, 0 |
| routing metal over a resistor body | none | none |

The tie reach of the kit description holds for transistor diffusion. The resistor bodies lie on field oxide, and their distance to a tie is given but not held to a limit.

## Extraction

signoff extracts each layout with Magic, wire resistance and capacitance both (`parasitics = "rc"` in both configurations), and every row is simulated on that netlist. Magic's IHP technology gives poly, diffusion and NWell no sheet resistance, so the extracted resistors are those of the metals, the cuts and the substrate, which it takes at 3 kOhm/sq under the device and resistor bodies. The netlist holds resistors of up to 7.6 kOhm, which come from the reduction of Magic's resistor tree to a mesh or lie in that substrate. Solved as a network, the extraction of the layout of commit 9937b58 puts every device terminal on metal within 88 Ohm of its port (a, m and out within 65 Ohm, vdd within 37 Ohm), and only the bulk terminals of the nfets and resistors, reached through the substrate, lie up to 2.8 kOhm from vss. The study (`make study`) runs plain ngspice on the pre-layout schematic.

The worst figure of each row with capacitance alone and with R and C, from `signoff run signoff/schmitt_ihp.toml` on the tree of commit 94ed52d and from the same run with `parasitics = "c"` (spec rows only), is given below, with the same run on the tied layout of commit eb2ba81 (section Layout) in the last column.

| Row | C only | R and C | Where | R and C, eb2ba81 | R and C, de42ed8 |
|---|---|---|---|---|---|
| vh, lowest | 1.8822 V | 1.8822 V | fs, -40 C, 3.135 V | 1.8822 V | 1.8825 V |
| vl, highest | 1.4044 V | 1.4047 V | sf, 125 C, 3.465 V | 1.4044 V | 1.4046 V |
| width, smallest | 0.74045 V | 0.73776 V | ff, 125 C, 3.135 V | 0.73994 V | 0.73985 V |
| vh_spread, sigma | 3.32 mV | 3.29 mV | tt, 3.3 V (27 C with C, -40 C with R and C) | 3.55 mV (125 C) | 3.58 mV (27 C) |
| delay_rise | 6.573 ns | 6.548 ns | ss, -40 C, 3.135 V | 6.622 ns | 6.622 ns |
| delay_fall | 5.548 ns | 5.504 ns | ss, -40 C, 3.135 V | 5.585 ns | 5.585 ns |
| tran_vh | 6.569 mV | 6.591 mV | 125 C, 3.465 V (fs with C, ss with R and C) | 6.435 mV (ss, -40 C, 3.465 V) | 6.595 mV (ss, 125 C, 3.3 V) |
| tran_vl | 6.447 mV | 6.189 mV | ss, 125 C (3.3 V with C, 3.135 V with R and C) | 6.36 mV (ss, 125 C, 3.465 V) | 6.264 mV (ss, 125 C, 3.3 V) |
| bistable | 3.1179 V | 3.1161 V | ff, 125 C, 3.135 V | 3.1169 V | 3.1169 V |
| vh_low_3sigma | 1.8729 V | 1.8728 V | fs, -40 C, 3.135 V | 1.8727 V | 1.8725 V |
| vl_high_3sigma | 1.4165 V | 1.4168 V | sf, 125 C, 3.465 V | 1.4146 V | 1.4147 V |
| width_low_3sigma | 0.72328 V | 0.72206 V | ff, 125 C, 3.135 V | 0.72522 V | 0.72484 V |
| bistable_samples | 3.2851 V | 3.2836 V | tt, 125 C, 3.3 V, sample 19 | 3.2843 V (sample 3) | 3.2843 V (sample 3) |

The last column is from `signoff run` in the clean-clone CI run at commit de42ed8, with the windowed ramps of section Benches. The ramp moves up to 1 mV a time step and the runs take different steps, so a difference of about 1 mV in a trip point is of the order of the bench's resolution. The width at ff, 125 C, 3.135 V is 2.7 mV smaller with R and C.

The IHP extraction does not repeat on its own. The two clean-clone CI runs at commits de42ed8 and 7fa50d0 and a third run of the same tree extracted identical layouts into the same 139 wiring resistors with the same values on each net, but the nodes of the resistor meshes were named differently and the device terminals attached to differently named nodes. At the same condition the IHP figures of the two CI runs differ by up to 0.84 mV in a trip point and 0.99 mV in the width, about one step of the ramp, by up to 1.16 mV in a triangle shift (tran_vl at fs, 27 C, 3.465 V, 5.46 and 4.30 mV), by 1 ps in a delay and by 0.06 mV in the VH sigma. The SKY130 extraction was the same file in all three runs.

The networks differ, and not only in their names. 31 runs of `signoff extract` on the layout of commit c7ea643 gave 9 different netlists. On the study's 10 kHz triangle at ff, 125 C, 3.135 V their VH agreed within 1 uV and their VL spread over 71 uV (1.218213 to 1.218284 V), while one netlist with its resistor and capacitor lines shuffled three times gave the same VL to the microvolt each time. Their .dc trip points at ff, 125 C, 3.135 V, tt, 27 C, 3.3 V and fs, -40 C, 3.135 V were equal to the 1 uV that the measure prints. The netlist follows the addresses in Magic's tables: with address randomisation off (`setarch -R`) three runs gave the same file, and then the environment and the length of the working folder's name still changed it. `make extracted` therefore runs `signoff extract` with address randomisation off, with a fixed environment (`env -i` with PATH, PDK_ROOT and HOME) and in a copy of the inputs in /tmp/paver-extract- followed by eight characters of the project folder's hash. It gave the same IHP netlist from the project roots /work/main, /tmp/cirun/main and /tmp/p/xx_longer_path_name, with CI=true and a 500-character variable added, on one core and on eight, and in four folders of that name length. IHP sign-off simulates this netlist (`extracted` in signoff/schmitt_ihp.toml), as does the study, so every IHP sign-off runs the same netlist. The faults that change the layout for a row of the specification rebuild it in their copy (`make layout extracted`). SKY130 signs off on signoff's own extraction, which was the same file as that of `make extracted`.

Magic's SKY130 technology extracts the sheet resistance of every conductor, diffusion and poly included, and the R and C extraction of the SKY130 cell at commit 8452435 holds 58.87 fF and 275 resistors of wiring (signoff's figure schmitt.wiring_fF). Magic names the resistor units sky130_fd_pr__res_xhigh_po_1p41 with l = 13.5 um, the kit's wrapper of sky130_fd_pr__res_xhigh_po at w = 1.41 um, so the units simulate as drawn. The worst figure of each row from `signoff run signoff/schmitt_sky130.toml` on the tree of commit 8452435, against the same bench on the schematic where it was run (`signoff sim --schematic` on the same tree):

| Row | Worst, R and C | Where | Margin | Schematic | R and C, de42ed8 |
|---|---|---|---|---|---|
| vh, lowest | 1.7967 V | sf, -40 C, 3.135 V | 46.7 mV | 1.7967 V | 1.7965 V |
| vl, highest | 1.5104 V | fs, 125 C, 3.465 V | 39.6 mV | 1.5083 V | 1.5104 V |
| width, smallest | 0.73895 V | ff, 125 C, 3.135 V | 38.9 mV | 0.74103 V | 0.73891 V |
| vh_spread, sigma | 5.22 mV | tt, 125 C, 3.3 V | 14.8 mV | 5.40 mV | 5.23 mV |
| delay_rise | 7.607 ns | ss, 125 C, 3.135 V | 2.39 ns | 6.167 ns | 7.607 ns |
| delay_fall | 6.033 ns | ss, 125 C, 3.135 V | 3.97 ns | 4.855 ns | 6.033 ns |
| tran_vh | 8.53 mV | ss, 27 C, 3.135 V | 21.5 mV | 6.957 mV | 8.618 mV (ss, 125 C, 3.3 V) |
| tran_vl | 7.959 mV | ss, 125 C, 3.465 V | 22.0 mV | 7.091 mV (3.3 V) | 7.899 mV |
| bistable | 3.1110 V | ff, 125 C, 3.135 V | 0.311 V | 3.1151 V | 3.1110 V |
| vh_low_3sigma | 1.7838 V | sf, -40 C, 3.135 V | 33.8 mV | 1.7830 V | 1.7837 V |
| vl_high_3sigma | 1.5245 V | fs, 125 C, 3.465 V | 25.5 mV | 1.5206 V | 1.5244 V |
| width_low_3sigma | 0.71976 V | ff, 125 C, 3.135 V | 19.8 mV | 0.72280 V | 0.71987 V |
| bistable_samples | 3.2778 V | tt, 125 C, 3.3 V, sample 21 | 0.478 V | 3.2817 V (sample 30) | 3.2778 V (sample 21) |

The last column is from `signoff run` in the clean-clone CI run at commit de42ed8, with the windowed ramps of section Benches, in which 2 of the 330 runs needed a second attempt (hyst at sf, -40 C, 3.135 V, sample 29, and tran at ss, 27 C, 3.465 V) and none a third. The schematic column comes from `signoff sim signoff/schmitt_sky130.toml hyst --schematic --samples 40` and `signoff sim signoff/schmitt_sky130.toml tran --schematic` on the tree of commit 5e5c94b. The delays grow by about a quarter with R and C.

## Device tables

paver.tables sweeps each 3.3 V transistor of both kits (nfet_g5v0d10v5 and pfet_g5v0d10v5, sg13_hv_nmos and sg13_hv_pmos) at every corner and at -40, 27 and 125 C. One finger 1, 1.5 and 2 um wide is swept at each of 14 lengths from the kit's shortest to 8 um, over VGS in 25 mV steps and VDS in 50 mV steps from 0 to 3.5 V, with source and body at 0 V. The 1 and 1.5 um tables are those of INV1's units, because the current per um of a 1 um nfet_g5v0d10v5 is 8% under the 2 um device's (one ngspice .op of each through paver.spice, L 4 um, VGS and VDS 1.6 V, tt, 27 C, run while the tables were widened and not kept; tests/test_tables.py holds the 1 um table to such a run of its own device within 0.2%), and the span covers the 3.465 V supply. The sweep's text is removed once its table is stored, in single precision, which keeps the 180 tables at about 500 MB. ID, gm, gds, the model's Vth and the gate capacitance are stored in build/tables, and `Table.at` interpolates them and the derived ID/W, gm/ID, gm/gds and fT linearly in L, VGS and VDS. `Table.at_gm_id` reads any of them at a given gm/ID on the strong-inversion side of its peak. A look-up past the grid fails. The SKY130 runs load the models as signoff does, with `.option wnflag=1` and spe mode (DR6). paver.units measures the cell's resistor unit (value with 0.1 V across it, sheet and head resistance from three lengths, change from 0.1 to 3.3 V across it) at the same conditions, and the mismatch sigma of one unit and of R1 / R2 from 100 seeded samples at tt, 27 C. doc/device_tables.rst holds the figures at one reference bias.

| Figure at tt, 27 C | SKY130 | IHP SG13G2 |
|---|---|---|
| unit | 1.41 by 13.505 um | 1.41 by 19.45 um |
| unit value | 19.997 kOhm | 20.002 kOhm |
| sheet, head | 2082.7 Ohm/sq, 24.2 Ohm | 1441.8 Ohm/sq, 56.7 Ohm |
| change from 0.1 to 3.3 V | -0.64% | +0.004% |
| mismatch sigma, unit and R1 / R2 | 1.04%, 1.20% | 0.97%, 1.12% |

tests/test_tables.py holds the model's Vth to the extrapolation at the largest gm (VDS 50 mV) within 0.1 V, and gm and gds to central differences of ID from a second sweep within 1% and 2%. tests/test_units.py holds the sheet, head and unit value to a hand calculation from each kit's model file within 2%. In ngspice the body of sky130_fd_pr__res_xhigh_po does not follow its temperature coefficient. Its value is an expression of the voltage across it, and ngspice drops tc1 and tc2 of such a resistor, so the unit moves by 0.1% from -40 to 125 C, where the model file gives -33%. The same holds in signoff's runs. The trigger's trip points rest on the ratio of equal units, which no common coefficient moves, but a bias current set by one resistor (the op-amps' reference) would see none of it. The test of this case is a listed expected failure. IHP's mismatch library draws its factors with a mean of 1 rather than 0, so the IHP samples average 0.6% above the nominal value, and the sigmas are not affected.

On this machine `make bench-tables` on the tree of commit 3c08c63 built the 60 tables of both kits in 9.4 s on 8 workers, and a look-up took 0.12 to 0.13 ms (8000 a second), against 0.16 s (SKY130) and 0.05 s (IHP) for one ngspice .op of the same device, model load included.

## Sizing

`python -m paver size --kit KIT` sizes the cell from the device tables and writes its netlist and a report. `make cells` writes both kits' into build/cells, `make sizing` copies them to cells/schmitt_KIT.spice and doc/sizing_KIT.md, and signoff compares the committed copies with the ones just built.

The tool predicts the trip points from the chain's DC transfer curve. For each voltage of node a, INV1's output m is where the current of its nfet units equals that of its pfet units, and out is where INV2's currents balance with the current that R2 draws from node a. The input that holds node a there is a (1 + R1/R2) - out R1/R2, with each unit's resistance at its own voltage. VH is the first maximum of this input as node a rises, where the slope of out against a reaches 1 + R2/R1, and VL is the minimum after it. With infinite gain both folds close on the ideal VH = Vinv (1 + R1/R2) and VL = VH - VDD R1/R2, which the tool keeps: `python -m paver reference` prints 2.0625, 1.2375 and 0.825 V for the reference design at 3.3 V with 20 and 80 kOhm and Vinv = 1.65 V. INV1's units are looked up in the tables of their own width, and INV2's are scaled from the 2 um table. R2's load on INV2 moves the trip points by up to 4 mV at 125 C. Without it the fold of the first-cut SKY130 cell lay 2.0 mV (VH) and 4.5 mV (VL) off the plain .dc sweep at ff, 125 C, 3.135 V, and with it 1.6 and 0.5 mV.

The tool sizes in this order:

1. INV1's length is the shortest of 1 to 8 um at which some INV2 of 1 to 4 units keeps the width 40 mV above 0.70 V at every condition, by bisection over the lengths. R2 loads INV2's output, so INV2's size moves the width as well as INV1's length does.
2. At each length INV1's pfet count for two nfet units is centred: a continuous count that makes the smallest margin to the four VH and VL limits over the 45 conditions largest, and then the whole counts either side with two to four nfet units.
3. INV1 at one and two times its units is tried with each INV2 that keeps the width goal, in an ngspice transient of the cell with 1 ns edges into 100 fF at ss, 3.135 V and each temperature, measured from the predicted trip point. The least gate area within 7 ns is taken, or else the fastest, and a cell over the 10 ns limit is an error.
4. The resistor unit is the narrowest of the kit's widths (`[sizing]` of the kit description) whose 3-sigma VH at tt is at most 45 mV and whose mean less 3 sigma stays 20 mV inside each binding limit, since a 40-sample 3-sigma row scatters by about 10 mV with its draw (T2). Each 3-sigma figure is the root sum of squares of INV1's offset, which moves both trip points by 1 + R1/R2 times itself, and of the sigma of R1/R2, times the fold model's change of the figure per unit change of ln(R1/R2). The offset sigma comes from 100 copies of INV1 in one mismatch run at tt, 27 C, 3.3 V, and the ratio's sigma from 100 samples of a 1 um unit, scaled by the root of the unit's area. The unit's length for 20 kOhm comes from the sheet and head resistance measured at its width.
5. The report gives the trip points at the 45 conditions, the delays at the ss corner's nine and the 3-sigma figures, each at its worst condition with its margin. A cell past any limit is an error, and then no netlist is written.

| Device | IHP SG13G2 | SKY130 |
|---|---|---|
| INV1 nfet | 2 units of 1 um / 3 um | 2 units of 1 um / 3.5 um |
| INV1 pfet | 5 units of 1.5 um / 3 um | 5 units of 1.5 um / 3.5 um |
| INV2 nfet | 4 units of 3 um / 0.45 um | 4 units of 3 um / 0.5 um |
| INV2 pfet | 4 units of 7.5 um / 0.4 um | 4 units of 7.5 um / 0.5 um |
| R1, R2 units | rhigh, 2 um by 28.12 um | res_xhigh_po, 2.85 um by 27.875 um |

doc/sizing_ihp.md and doc/sizing_sky130.md give the predicted figures and every step. The predict bench prints the tool's trip points for the extracted netlist, read from it device by device, and the hyst deck's on the same netlist in signoff's environment. At tt, 27 C, 3.3 V in `signoff run` on the tree of commit 5e5eb98:

| Trip point | IHP predicted | IHP simulated | SKY130 predicted | SKY130 simulated |
|---|---|---|---|---|
| VH | 2.0391 V | 2.0389 V | 2.0466 V | 2.0476 V |
| VL | 1.2405 V | 1.2409 V | 1.2458 V | 1.2460 V |
| error, VH and VL | 0.154 and 0.359 mV | | 1.005 and 0.235 mV | |

The resistor unit is chosen after the delay, and its capacitance on node a slows the cell. On SKY130 the 2.85 um unit puts the tool's rising delay at 7.01 ns at ss, 125 C, 3.135 V, over the goal of 7 ns, and the extracted cell took 8.721 ns in the same run, within the 10 ns limit. On IHP the tool predicts 6.29 ns at ss, 125 C, 3.135 V, and the extracted cell's longest rising delay was 6.34 ns, at ss, -40 C, 3.135 V.

The specification allows 60 mV. tests/test_schmitt.py holds the prediction to the plain .dc sweep of the schematic within 10 mV at tt and at ff, 125 C, 3.135 V on both kits, the tool's delay to the tran deck within 10% at ss, 125 C, 3.135 V on IHP, and the predicted VH sigma at tt on SKY130 to 0.7 to 1.4 times that of the study's 40 samples. The tool's own window test, `make window`, predicts the trip points of each committed cell at the 45 conditions and fails when one is past its limit.

## Benches

Both kits share the sign-off decks in benches/. signoff runs each deck on the extracted netlist at every corner, temperature and supply of a row, and on each mismatch sample.

| Deck | Figures | Method |
|---|---|---|
| hyst.sp | vh, vl, width, gap_v | Two copies of the cell in one transient, one ramped up from 0 V and one down from VDD, each from its own operating point. A trip point is the input where out crosses VDD/2. Then two more copies at vin = 1.65 V in one .op, with nodesets at the low and the high state, and gap_v is the difference of their outputs. |
| tran.sp | vh_shift_mv, vl_shift_mv, rise_ns, fall_ns | The same ramp pair for the DC reference, then 1 ns edges from rail to rail and a 10 kHz triangle at 15 ns steps (1 mV of the triangle), with the ramp copies held at their starting rails. |
| predict (`make predict-bench`) | vh_error_mv, vl_error_mv | A command bench at tt: the sizing tool's trip points for the extracted netlist against the hyst deck run on it. |

Each ramp moves at 3.3 V/ms, 1 mV a 0.3 us time step, through a window 150 mV past both limits of its trip point (1.6 to 2.55 V rising, 1.7 to 0.75 V falling), and covers the rest in 20 us on each side, so a ramp run lasts 328 us. A trip point outside its window is read to within about 25 mV. That is no DC value, but it cannot bring an out-of-limit trip point inside the limits. Each transient runs again, at most twice, when a node leaves the rails (section Plain runs and runaways).

## KLayout LVS and rule measures on IHP

signoff's LVS runs Magic and netgen. On IHP the kit's own KLayout deck (run_lvs.py under libs.tech/klayout/tech/lvs) is run as well, by `make lvs-klayout`, and `python -m paver.lvs_klayout` reads its verdict from the deck's report (schmitt_ihp.lvsdb) and from its log, which must agree. run_lvs.py exits with status 0 on a mismatch, so its status alone decides nothing.

The deck extracts more than the schematic holds. The nfet and resistor bodies lie on a substrate net and the pfet bodies on a well net, and each is joined to vss or vdd through a tap device (ptap1 or ntap1) whose area and perimeter are compared. The two end dummies come out as rhigh units with both ends on vss. cells/schmitt_ihp.lvs.cdl is therefore typed by `make lvs-view` from cells/schmitt_ihp.spice and cells/schmitt_ihp.lvs.toml, which states the two dummies and the six tap strips of the floorplan (1 um wide: four of 10.56 um under, between and over the inverter rows, and two of 19.5 um under and over the array). The tap strips are a choice of the design written in that file, never read back from the layout, so a layout that loses a strip no longer matches. A tap area 0.2% off (60.0 instead of 60.12 um2 of ptap1 in all) gave no match in a trial run of the deck at commit a36a5e4.

After the deck's simplification, which joins R2's four units into one of 112.48 um and the parallel units and taps, both sides hold 9 devices and 8 nets. Nodes a and m are labelled in the layout and are no ports of the view. The deck runs in strict port mode, which requires each port of the view to be labelled in the layout. A run takes about 4 s. With the layout of commit a36a5e4, which this change leaves as it is, the deck reports a match. With node a strapped to out the nets a and out join and seven nets mismatch, and with the first R2 joint cut the layout holds 10 devices and 10 nets against 9 and 8.

Reading the cross-reference with the klayout module 0.30.12 corrupted the heap when the nets of a paired circuit were iterated (the process stopped on malloc_consolidate), so the counts are taken from the net and device pairs instead.

`make rules-ihp` runs `python -m paver.layout.ihp_rules`, the project's own measure of two rules, which prints each figure and where it lies. signoff's DRC runs the kit's KLayout deck with these rules too (its log of the clean run names LU.b, M1.e, M2.e and TM2.bR), but the deck reports violations only, and its LU.b flags an N+ area only where it touches no tie grown by 20 um. LU.b asks every part of an N+ area outside an NWell (Activ less pSD, the nSD block and NWell) to lie within 20 um of a substrate tie (Activ and pSD outside an NWell). The distance is sampled on a 0.05 um grid that includes every corner, so it can fall short of the true one by at most 0.035 um. The wide-metal rules ask for 0.22 um beside a Metal1 line wider than 0.3 um (M1.e) and 0.24 um beside a Metal2 to Metal5 line wider than 0.39 um (M2.e to M5.e), each over a parallel run above 1 um, 0.6 um where the width and the run pass 10 um (M1.f to M5.f), and 5 um beside a TopMetal2 line wider than 5 um over a run above 50 um (TM2.bR). Each class is measured up to 0.5 um past its limit. The wide parts are found as the deck finds them, by shrinking and growing each metal by half the width, and they are also spaced against each other. The deck's own M1.e statements, run in batch KLayout 0.30.8 on two 0.31 um Metal1 lines 0.21 um apart, flagged nothing, because the edges that the metal shares with its wide part shield each other in the separation check.

| Rule | Figure on the layout of commit a36a5e4 |
|---|---|
| LU.b | 4.70 um at most, at (0.27, 4.17) um, against 20 um |
| M1.e | no space under 0.72 um beside the wide Metal1 over a run above 1 um |
| M1.f, M2.e to M5.f, TM2.bR | no line wider than the class's width |

The LU.b figure equals the largest distance from nfet diffusion to a substrate tie of `make ties` (section Layout), and sizing the ties in KLayout left N+ area uncovered at 4.69 um and none at 4.71 um. The closest Metal1 neighbours of the wide Metal1 are stubs 0.255 um away that face it over 0.29 um, under the 1 um run.

## Views

The symbol cells/schmitt.sym serves both kits, since both subcircuits have the ports in, out, vdd and vss in that order, and an instance netlists as `x1 in out vdd vss schmitt`. Each kit has a testbench schematic (cells/schmitt_tb_ihp.sch, cells/schmitt_tb_sky130.sch) that loads the kit's models at tt and 27 C from `$PDK_ROOT` and the pre-layout cell netlist, and reads VH and VL from two copies of the cell on the slow ramps of benches/hyst.sp. A .dc sweep is not used, because under the SKY130 kit's own `ngbehavior=hsa` each point is solved from scratch and the sweep loses its branch (DR1). The old .dc testbench read VH and VL swapped there, with no hysteresis. `make symbol` checks the pins and netlists each testbench with `xschem -n -q`, and ngspice runs the netlist. The symbol carries a `spice_sym_def` so that xschem writes no empty subcircuit of its own beside the included netlist. In the run of this change the testbenches printed VH 2.0389 V and VL 1.2405 V on IHP and 2.0468 V and 1.2451 V on SKY130, the same in plain mode and under `ngbehavior=hsa`, within 1 mV of the sign-off figures of the clean-clone CI run at commit 724cebc.

`make lef` writes the abstract of each layout from its GDS. SIZE is the cell's bounding box, since neither layout draws a boundary layer. Each port's PIN holds all of its net's metal on the layer of its label (Metal2 on IHP, met2 on SKY130). Every metal layer that the cell uses is obstructed over the whole cell, so that no wire of the level above runs beside node a or over the resistor units, and no router spaces a wire by the minimum rule alone beside the cell's wide metal. The pin layer's OBS keeps a cut-out round each pin (0.24 um, M2.e, on IHP and 0.30 um on SKY130), and the layer above keeps an opening over each pin where a via can land, grown by the routing space, since no pin reaches a side of the cell. Layers above the cell's own (Metal4 to TopMetal2, met4 and met5) stay free. On IHP one internal Metal2 pad lies at its drawn 0.21 um (M2.b) from a vss pad, and the OBS covers it as drawn. signoff's lef check passed on both kits in the run of this change (31.12 by 34.38 um on IHP, 32.84 by 35.555 um on SKY130, four pins, no bare metal).

views/schmitt.va is the behavioural model. R1 runs from in to node a and R2 from a to out, so the model draws the cell's input current. Node a has a capacitance to vss, a comparator compares it with a threshold that moves from threshold_rise with the output low to threshold_fall with the output high, a first-order lag gives the delay, and out is pulled to vdd through r_out_rise and to vss through r_out_fall as the lag's level sets, so the delay follows the load and the output's current is drawn from the supplies. The model has no events, because OpenVAF compiles none. The card of each kit (`make model`) takes VH, VL and both delays at tt, 27 C, 3.3 V from the stored sign-off run, and R1 and R2 from an operating point of one resistor unit at tt, 27 C (19.998 kOhm on IHP, 20.001 kOhm on SKY130). The thresholds are those at node a with R2 in series with the output resistance. INV1's gate loads node a, so the transistors' delay grows by about 2 ns through 10 kOhm of source resistance. The capacitance at a is therefore fitted to the mean delay shift of the pre-layout schematic through 10 kOhm (218 fF on IHP, 196 fF on SKY130). Each output resistance is fitted to the extracted netlist's extra delay from 100 fF to 1 pF, as ln 2 r_out 0.9 pF, since INV2 is the layout's (705 and 715 Ohm on IHP, 1093 and 1036 Ohm on SKY130). Each lag is the stored delay less node a's own RC delay and the output's share at 100 fF (1.94 and 1.21 ns on IHP, 3.38 and 2.61 ns on SKY130), and the card refuses a lag or an output resistance at or below zero. `make test-model` compares the model with the extracted transistors at tt, 27 C, with the tran deck's 1 ns input edges from rail to rail. In the run of this change:

| Kit | Condition | VH model / transistors | VL model / transistors | Rising delay | Falling delay |
|---|---|---|---|---|---|
| IHP | 3.3 V, 0 Ohm, 100 fF | 2.0389 / 2.0397 V | 1.2408 / 1.2407 V | 5.247 / 5.263 ns | 4.565 / 4.565 ns |
| IHP | 3.3 V, 10 kOhm, 100 fF | 2.2413 / 2.2411 V | 1.0364 / 1.0383 V | 7.242 / 7.540 ns | 6.605 / 6.473 ns |
| IHP | 3.3 V, 0 Ohm, 1 pF | 2.0389 / 2.0397 V | 1.2408 / 1.2407 V | 5.683 / 5.703 ns | 5.006 / 5.012 ns |
| IHP | 3.135 V, 0 Ohm, 100 fF | 1.9369 / 1.9380 V | 1.1787 / 1.1765 V | 5.247 / 5.397 ns | 4.565 / 4.700 ns |
| IHP | 3.465 V, 0 Ohm, 100 fF | 2.1408 / 2.1387 V | 1.3032 / 1.3046 V | 5.247 / 5.139 ns | 4.565 / 4.454 ns |
| SKY130 | 3.3 V, 0 Ohm, 100 fF | 2.0475 / 2.0483 V | 1.2460 / 1.2460 V | 6.388 / 6.385 ns | 5.623 / 5.625 ns |
| SKY130 | 3.3 V, 10 kOhm, 100 fF | 2.2498 / 2.2511 V | 1.0431 / 1.0418 V | 8.186 / 8.803 ns | 7.434 / 7.719 ns |
| SKY130 | 3.3 V, 0 Ohm, 1 pF | 2.0476 / 2.0483 V | 1.2460 / 1.2460 V | 7.058 / 7.066 ns | 6.258 / 6.272 ns |
| SKY130 | 3.135 V, 0 Ohm, 100 fF | 1.9451 / 1.9370 V | 1.1840 / 1.1726 V | 6.388 / 6.666 ns | 5.623 / 5.928 ns |
| SKY130 | 3.465 V, 0 Ohm, 100 fF | 2.1499 / 2.1572 V | 1.3086 / 1.3195 V | 6.388 / 6.149 ns | 5.623 / 5.370 ns |

The limits are 20 mV on VH and VL and 1 ns on each delay. The model's delay is a fixed lag after its threshold and does not grow with the input's edge time as the cell's does, so after slower input edges the model's delay is shorter than the transistors'. The largest differences are the SKY130 rising delay through 10 kOhm, 0.62 ns, because the layout adds capacitance at node a that the schematic does not have, and the SKY130 VL at 3.135 V, 11.4 mV. The 1 pF rows agree largely by construction, because the output resistance is fitted to the same runs. With the input 0.4 V below vdd the model draws 3.97 uA from vdd on IHP against the transistors' 3.99 uA, and 3.96 against 3.99 uA on SKY130, within the 10% that compare holds. The model switches its output within a few picoseconds and draws no crowbar current. The fault model_threshold_wrong feeds the card VH itself as threshold_rise, which puts the model's VH about 500 mV off on both kits. tests/test_model.py plants two finer slips in a copy of the card generator. Swapped thresholds are caught on both kits (VH and VL 21.5 and 23.4 mV off through 10 kOhm on IHP, VL 23.9 mV off at 3.465 V on SKY130). Lags written as time constants, longer by 1/ln 2, are caught on SKY130 (1.74 ns) but not on IHP, where the largest delay difference is 0.969 ns at 3.465 V. That case is a listed miss.

The datasheets take every specified figure from a stored copy of signoff's spec/values.csv and spec/table.md (doc/runs/schmitt_KIT, with run.txt naming the run, here the clean-clone CI run at commit 724cebc), so they are not simulated again when written. inputs.sha256 beside them records the cell netlist and the extracted netlist of that run, and the datasheet and the model card refuse to be written from a stored run whose design differs from the current one, so a change of the design needs a new named run. `make characterised` adds what signoff does not measure, on the extracted netlist. A .dc loop up and down in 1 mV steps at every condition gives the input current each way (into `in` before the rising trip, out of it before the falling trip), the supply current with the input at a rail, 0.4 V inside a rail on its own branch and at VDD/2 inside the window. With out high the input network's current flows from vdd through INV2, R2 and R1 into the driver, which the near-rail row holds. The supply current peaks sharply at each trip, where the loop folds, so a peak read on a sweep grows as the step shrinks (148 uA at 1 mV steps and 177 uA at 0.25 mV at tt, 27 C, 3.3 V on IHP) and is not given. A second loop through 1 kOhm of source resistance at every condition gives the shift of VH, VL and width per kOhm. Source resistance raises VH and the width and lowers VL, fastest where R1 is lowest. The largest source resistance keeps VH, VL and the width inside their limits narrowed by three standard deviations of 40 mismatch samples at tt, 27 C, 3.3 V (the study's .dc deck and seeds), at every condition. The 1 kOhm loops pick the condition where a row reaches its bound first, a bisection to 10 Ohm runs there, and the result rounded down to 100 Ohm is checked at all 45 conditions.

| Figure | IHP SG13G2 | SKY130 |
|---|---|---|
| input current into `in`, largest | 35.69 uA, ff, 125 C, 3.465 V | 26.12 uA, ff, 125 C, 3.465 V |
| input current out of `in`, largest | 34.36 uA, ff, 125 C, 3.465 V | 25.71 uA, ff, -40 C, 3.465 V |
| source resistance, largest | 1.7 kOhm, ff, 125 C, 3.465 V | 1.9 kOhm, ff, -40 C, 3.465 V |
| VH, VL and width per kOhm, largest | 35, -34 and 69 mV, ff, 125 C, 3.465 V | 26, -26 and 51 mV, ff, 3.465 V |
| supply current, input at a rail | 4.3 nA, ff, 125 C, 3.465 V | 13.7 nA, sf, 125 C, 3.465 V |
| supply current, input 0.4 V inside a rail | 6.68 uA, ff, 125 C, 3.465 V | 4.70 uA, ff, 125 C, 3.465 V |
| supply current, input at VDD/2 | 50.3 uA, ff, 125 C, 3.465 V | 31.9 uA, ff, 125 C, 3.465 V |

These are the figures of `make characterised` in the run of this change. tests/test_characterise.py holds, at tt, 27 C, 3.3 V on IHP, the input current each way to VH/(R1 + R2) and (VDD - VL)/(R1 + R2) with the resistor unit's operating point within 2%, the near-rail current to 0.4 V/(R1 + R2) within 5%, the shifts of VH and width per kOhm to VH/(R1 + R2) and VDD/R2 within 10%, the supply currents to operating points on each branch and at each rail, and the source resistance at ff, 125 C, 3.465 V (width alone) to the first-order estimate R1 (0.95 V/width - 1) within 15%, with the width past 0.95 V 20 Ohm above the result. The SKY130 res_xhigh_po has no temperature coefficient in ngspice (section Device tables), so the SKY130 figures that rest on the absolute resistance (input current, source resistance, near-rail current) hold only at the resistance of 27 C. Through 10 kOhm of source resistance the width of the transistors at tt, 27 C, 3.3 V is 1.20 V on IHP (the model comparison above), well over the specification, so a source of more than about 2 kOhm must be buffered.

## Miller op-amp

The Miller op-amp on IHP SG13G2 is sized by `python -m paver size --kit ihp-sg13g2 --block miller` (src/paver/miller.py) from the device tables and the op-amp resistor's table alone, with no ngspice run in the loop. `make tables` stores the sheet and head resistance of a 1 um wide rhigh unit at every corner and temperature, fitted to units of 5, 10 and 20 um. The kit description's [opamp] gives the cap_cmim area and perimeter capacitance at each capacitor corner, and the gate-drain overlap and drain junction capacitance per um of both devices, which the tables do not hold. Those four were read once from an ac run of one device at tt, 27 C and 1.65 V (0.35 and 0.17 fF/um of overlap, 0.59 and 0.41 fF/um of junction, nfet and pfet). Without them the tool put the UGB 12% above ngspice on a cell with 214 um of driver.

The tool first checks the input range of the gain-4 stage at 3.135 V, 1.251 to 1.926 V, at every corner and temperature for each pair type, with the pair at the tt density of its gm/ID aim scaled by 0.45 and 3.3 over the bias range. A pfet pair reaches 0.279 to 2.033 V at worst on IHP (sf, 125 C and ss, -40 C), and an nfet pair 0.930 to 2.767 V, so the pfet pair is kept. For each set of lengths it then sets the unit counts from gm/ID aims at tt, moves the core current until the slowest of the 45 UGBs is 5.5 MHz, grows the second stage until its output pole is 2.2 times the UGB at every condition, sets the driver to the mirror's current density so that the first stage carries no systematic offset, and puts the nulling resistor at (1 + (C1 + C2)/Cc)/gm2 at tt. The lengths with the lowest tt supply current that keep 3 dB of gain, 10% of UGB, 5 degrees of margin and the output range inside their limits at every condition are kept (pair 1 um, mirror and driver 1 um, current sources 0.5 um). Mirror lengths of 2 um would need a nulling unit under rhigh's 0.96 um, and mirror lengths of 0.5 um lose 10 dB of gain at 125 C. The figures come from the operating point that the tool solves from the tables and a two-node small-signal model with Cc and the nulling resistor between the nodes and the mirror's pole-zero pair. The output range is where four times the integral of dV over the open-loop gain, from VDD/2 outward, reaches 10 mV.

The bias is a constant-gm core of pfets, three diode units and twelve wide units (K = 4) whose well is tied to their source, so that the tables, which have no body bias, describe them. An nfet mirror returns the core current, and an nfet branch feeds a separate pfet diode (bias_p) in weak inversion that biases the tail and the second-stage load, so that the load keeps its saturation within 0.1 V of vdd while the core runs in strong inversion, where the square law of the hand check holds. The tool's core current at tt is 11.63 uA, and 2 / (mu Cox (W/L) R^2) (1 - 1/sqrt(K))^2 with mu Cox = gm^2 / (2 ID W/L) at the diode's bias gives 9.83 uA (doc/sizing_miller_ihp.md). The start-up is a string of four long pfets that pulls node start up, an nfet whose gate is bias_n that pulls it down once the core runs, and a switch that pulls core_p down while start is high. With the core running the tool predicts 1.8 uA in the string at tt and 2.4 uA at most, far under the start-up row's floor of 50 uA.

The amp bench runs a unity follower, whose loop is broken at the output by Middlebrook's double injection, and a gain-4 stage referred to VDD/2, each cell with its own supply source and load. The loop is read at 10 points a decade from 1 Hz to 1 GHz, and the crossing is interpolated straight in dB over log frequency, which read the UGB of an ideal two-pole stand-in within 0.25% and its phase margin within 0.2 degree. A sweep at 50 points a decade with linear interpolation in frequency read it within 0.01% and took about twice as long. The swing is read on a 2 mV input sweep, so each end lies within 8 mV of output inside the exact crossing of the 10 mV band. The THD is read from 128 points over the last two of five periods at 1.5625 us steps, which read -79.8 dB for an ideal stand-in of -80.0 dB. The follower's supply current is read at the middle of the stage's sweep, and a post script after each run (`make miller-bias`) sets it against the tool's prediction for the same condition. The start-up bench holds core_p and bias_n at their zero-current voltages through switches that open at 1 us and reads the supply current at 11 us. Its operating point in the held state fell back to ngspice's transient op at five conditions, and with 1 Tohm from every node to ground it converges by gmin stepping.

On one core of this machine one amp run at tt, 27 C, 3.3 V takes about 8 s (1.1 s for the first ac sweep with its operating point, 1.0 s for the second, 2.4 s for the dc sweep and 2.2 s for the transient, as ngspice's analysis clock splits it), its post script 0.4 s and one start-up run with its post script 1.4 s. An amp run of the first sizing, 483 instances in the cell and three copies in the deck, took 65 s. The tool now draws the driver from 10 um units and the pair from 6 um units (138 instances), and the deck drives the dc sweep and the sine through one copy. Every analysis of the cell starts with dynamic gmin stepping, during which the kit's r3_cmc resistor model prints a vmax warning for the nulling resistor, which neither signoff nor paver.spice takes for an error.

signoff 1.6c applies its check of a negative figure against a lone maximum only where the limit is positive, so thd_db of -80 dB meets the thd row without as_printed too (design review, OW5). thd_db and idd_error_pct stay in the bench's as_printed.

## Faults

Both cells are drawn, and signoff runs DRC (the kit's KLayout deck, and on SKY130 also Magic's full rules), LVS, extraction and every row on each. Planted faults (tests/faults) are run by signoff on every sign-off, 17 on IHP and 13 on SKY130, and each must be caught: R2 moved to node m and R1 of two units (width row), one of INV1's two nfet units removed (the vh row, and the tool's window test, `make window`), the sign of the ideal VL equation flipped (the prediction tests, `make test-prediction`), both ramps upward (width row) with both study sweeps upward (the study's test), node a strapped to out and an R2 joint cut (LVS, and on IHP also the kit's KLayout LVS deck, `make lvs-klayout`), a poly space cut (DRC), an end dummy deleted and both dummies tied to out (the centroid check, `make centroid`), and on IHP the tie rows between the nfets and the pfets removed (`make ties`). One patch serves both kits except for the poly space. On IHP the second nfet of INV1 moves 0.7 um towards the first. On SKY130 the project's transistor primitive draws each gate head in two halves with a 0.07 um slit between them (poly.2 asks for 0.21 um). The tie rows are not a SKY130 fault, because without them the cell still meets the kit's 15 um reach (13.60 um from pfet diffusion to a well tie). tests/test_faults.py builds each layout fault in a copy of the generator and finds it in the GDS: the short, the open, the narrowed space, the missing or retied dummies and the missing tie rows. The generator refuses any w or l outside the limits of the kit description (src/paver/kits/*.toml) before it draws anything. On IHP a layout change that is not extracted again is caught by `make test-extracted`, and on both kits the behavioural model fed a wrong threshold by `make test-model`. The Miller op-amp's one fault, its start-up switch deleted, is section Miller op-amp's. signoff/pending lists every unmet figure and every part still to be built.

## First-cut sizes

The cells are those of the sizing tool (section Sizing). They replace first cuts that were chosen from ngspice runs of candidate sizings before the tool existed, and signed off up to commit 1cd4c06:

| Device | IHP SG13G2, first cut | SKY130, first cut |
|---|---|---|
| R1, R2 units | rhigh, w 2 um, l 28.12 um | res_xhigh_po, w 1.41 um, l 13.5 um |
| INV1 nfet | 2 units of 1 um / 3.5 um | 2 units of 1 um / 4 um |
| INV1 pfet | 5 units of 1.5 um / 3.5 um | 5 units of 1.5 um / 4 um |
| INV2 nfet | 2 units of 3 um / 0.45 um | 2 units of 3 um / 0.5 um |
| INV2 pfet | 2 units of 7.5 um / 0.4 um | 2 units of 7.5 um / 0.5 um |

The tool shortens INV1 by 0.5 um on both kits and gives INV2 four units of each kind, which keep the width goal through R2's load on INV2 and cost less delay than INV1's length. On SKY130 the first cut met neither of the plan's two margins after extraction (the width 38.9 mV above 0.70 V, the rising delay 7.607 ns against 7 ns, design review S3). On IHP the tool takes 1.41 um units where the first cut had 2 um. With 1 um units the width's mean less 3 sigma would lie 3.7 mV above its limit at ff, 125 C, 3.135 V, against the goal of 10 mV, which agrees with the first cut's measured case (R2-1). With one INV2 unit of each kind the 1 ns input edge lifted m of the first-cut SKY130 cell more than 0.5 V over VDD (3.650 V at ff, 125 C, 3.135 V on the schematic), and two units held it under 0.5 V. The tool's four units load m more.

## Plain runs and runaways

Plain SKY130 runs (the study, the tables and the prediction) load the kit's combined models as signoff does, with `.option wnflag=1` and `ngbehavior=spe` in the start file. Under signoff's `ngbehavior=hsa` ngspice keeps only the model bin whose range holds each instance (min <= size < max, W per finger). Plain ngspice accepts both ends of a range and takes the last matching card, the bin below a shared edge, and the first-cut cell's devices sat on shared edges (nfet W 1 um L 4 um takes nhv_model.45 in plain mode and .37 under hsa). The two bins agree at tt, sf and fs and part at ss and ff, whose parameter files shift the active width by 22.5 nm. spe keeps the bins as hsa does without restarting the operating point at each .dc point. tests/test_devices.py holds the current of each device of the cell, and of the first cut's INV1 nfet, at five bias points under both environments within 0.1% at every corner and -40, 27 and 125 C, and all agree to ten digits. Without spe the largest differences were 2.80% (nfet 1/4 um, ss) and 5.30% (pfet 2/0.5 um with nf = 2, ss).

On SKY130 a Newton step at a switching event can land on a spurious solution with node a tens or millions of volts off the rails, where the kit's res_xhigh_po body resistance turns negative. Gear at reltol = 1e-4 (DR13) did not remove it: on the schematic 2 of 360 hyst mismatch runs and 3 of 45 tran runs ran away, and trtol = 1 or backward Euler alone only moved the runaways to other samples. Each transient of the two benches therefore runs again within the same run when a node leaves the rails by more than 1 V, first with trtol = 1 and then with backward Euler as well, and the run fails if the third attempt leaves the rails too. The bound was 0.5 V until the third review (T1 and S2 in doc/design_review.rst). The 1 ns input edge of the tran deck lifts m over VDD through the gate-drain capacitance of INV1's pfets, by 0.512 V at ss, 125 C, 3.465 V on the first-cut SKY130 cell with one INV2 unit (tests/test_benches.py::test_edge_coupling_into_m_is_no_runaway), which that bound took for a runaway. The drain junctions hold m and out within a diode drop of the rails, and node a moves only through resistors from nodes within the rails and through gate capacitance, so no solution of the cell lies 1 V out, while the runaways were tens of volts or more. The tran deck prints the largest excursion of m past either rail as m_overshoot_v. With the 0.5 V bound, in the sign-offs at commits 8452435 and 1ab0104, 2 of 330 runs needed a second attempt: the tran run at ss, 27 C, 3.465 V, whose second attempt stayed within the rails, and the hyst run at tt, 125 C, 3.3 V, sample 22, whose second attempt ran away as the first did (node a of the downward copy at -56.6 V) and whose third stayed within the rails. The study's .dc sweeps meet the same solutions at the switching point and at the first point of a sweep, which ngspice solves from scratch. Its fine sweeps therefore start at the rails, Newton gets 1000 iterations at a point before source stepping, gmin stepping is off, and a sweep fails when a node leaves the rails.

## IHP transients that stop

The CI run of commit c7ea643 failed its IHP sign-off because the hyst run at tt, 27 C, 3.3 V, sample 25 stopped with "Timestep too small" at 153.318 us, at VH of the upward copy, so vh_spread and bistable_samples had no value. That extraction's netlist was one of the 9 of section Extraction, and the run fails every time on it. With `set ngdebug` ngspice reports the first node as NaN at every retry, down to steps of 1.9e-20 s. A Newton iterate of an OSDI device, the kit's PSP 103 transistors or its r3_cmc resistors, has turned NaN, and each shorter retry starts from that iterate. The compiled PSP model has no voltage limiting (no $limit in psp103.osdi). The deck's own retry loop, extended to rerun a transient that stopped early, ran the sample again and passed in its second attempt under `signoff sim` with `extracted` pointing at that netlist, but signoff voids a run whose log holds the message, so a rerun inside a deck cannot mend it. The sign-off decks set no further option for it, because no option tried lowered the rate.

| Runs | Default solver | KLU |
|---|---|---|
| hyst, tt, 27 C, 3.3 V, seeds 1 to 120, on each of the 9 netlists | 1 of 1080 (sample 25 of that netlist) | 0 of 1080 |
| hyst, the 45 conditions without mismatch, on each of the 9 netlists | not run | 0 of 405 |
| tran, the 45 conditions without mismatch, on each of the 9 netlists | 0 of 405 | 1 of 405 (fs, 125 C, 3.465 V) |
| the study's triangle, 45 conditions and seeds 1 and 2, on each of the 9 netlists | not run to the end | 3 of 1215 |

These runs replayed signoff's stored decks of that CI run with each netlist in place of its own. trtol = 1 on the first attempt with KLU gave 0 of 1215 triangles and 3 of 1080 hyst runs, and 1e-17 F from every node to ground (`cshunt`) gave 1 of 660 hyst runs against 2 of 660 without it. At about one run in a thousand and some 500 IHP transient runs a sign-off, a fresh extraction in every sign-off failed one CI run in several. The fixed netlist of section Extraction makes every IHP sign-off repeat the same runs, which pass on this machine. The study reruns a triangle that stops or leaves the rails with trtol = 1 and then with backward Euler, and a .dc sweep that finds a solution past a rail, or whose iterate overflows a model expression, with rshunt = 1e12 and then with KLU, and its report lists each rerun.

## CI run time

The clean-clone run at commit 836f11c, which adds the Miller op-amp on IHP, held to two cores (`taskset -c 0,1`) with an empty HOME and nothing else heavy on the machine, ran for 4297 s, the sum of its stages: 23 s of installs, 171 s for the tables, 168 s for the sizing of both Schmitt cells and the op-amp, 1078 s for the studies, 394 s for the views, and then pytest beside the sign-offs: 1132 s for schmitt_ihp, 1033 s for schmitt_sky130 and 297 s for miller_ihp (219 s of rows and 77 s of its one fault), while pytest took 811 s of the first two. Both Schmitt sign-offs ended in `SIGNOFF PASS` and miller_ihp in `SIGNOFF OPEN`, with the same figures as the stored runs. One test failed, because the IHP xschem testbench did not yet load the capacitor library that the kit's model cards now load, and the run stopped before printing its total. The machine of that run was slower than that of commit 6d7c371: the tables, whose work grew only by 15 resistor runs of about a second, took 171 s against 120 s, the studies 1078 against 856 s and the views 394 against 301 s. Scaled by those ratios, an estimate and not a run, it would have taken about 55 minutes there. On this machine it is over the 60-minute limit, and the op-amp's sign-off alone takes 5 minutes against the plan's share of 2 minutes a configuration. pytest beside the sign-offs saved only about 110 s, since its own runs compete with theirs for the two cores.

The clean-clone run at commit 6d7c371, with the KLayout LVS, the rule measures and the views, held to two cores (`taskset -c 0,1`) with an empty HOME, took 3168 s: 18 s of installs and layouts, 120 s for the tables, 121 s for the sizing, 856 s for the studies, 301 s for the views (the LEF abstracts, the characterisation of both extracted netlists and the model), 386 s of pytest (956 tests and 2 expected failures), 659 s for schmitt_ihp (17 planted faults, 276 s of them) and 703 s for schmitt_sky130 (13 faults, 271 s). Both sign-offs ended in `SIGNOFF PASS`. The run stays 6.8 minutes inside the 60-minute limit. The clean-clone run at commit 724cebc, which names the stored sign-off runs of the datasheets, ended in `SIGNOFF PASS` on both kits with the same figures, but other jobs shared the machine's other cores during it and it took 4172 s, so its stage times are not the budget's. Of the pytest time, six comparisons of the behavioural model took about 190 s, and the comparison now runs its model and transistor decks two at a time, which took both kits' `make test-model` from about 60 to 32 s on two cores.

The clean-clone run at commit bb65a20, held to two cores (`taskset -c 0,1`) with an empty HOME, took 2314 s: 13 s of installs and layouts, 134 s for the tables, 123 s for the sizing, 800 s for the two studies on both netlists (1240 runs), 111 s of pytest (529 tests and 1 expected failure), 529 s for schmitt_ihp (359 s of rows and 170 s of its 14 planted faults) and 603 s for schmitt_sky130 (404 s of rows and 198 s of its 12 faults). Both sign-offs ended in `SIGNOFF PASS`, and no transient of either took a second attempt. The study's 800 s is 627 s more than the .dc study of 1f2b204 took, and the run stays 22 minutes inside the 60-minute limit. The installs, tables, sizing, layouts, studies and pytest took 1181 s, over the plan's 8-minute share, which did not count the study of both netlists in CI.

The clean-clone run at commit 1f2b204, held to two cores (`taskset -c 0,1`) with an empty HOME and nothing else on those cores, took 1757 s: 13 s of installs and layouts, 132 s for the 180 tables of both kits, 139 s for the sizing of both kits (`make cells`), 173 s for the two .dc studies, 85 s of pytest (457 tests), 564 s for schmitt_ihp (387 s of rows and 177 s of its 13 planted faults) and 649 s for schmitt_sky130 (438 s of rows and 210 s of its 12 faults). That is 29.3 minutes of the 50-minute budget. The two sign-offs take 20.2 of the 36 minutes that the plan gives the Schmitt trigger. Installs, tables, sizing, layouts, studies and pytest take 543 s, 63 s over the plan's 8 minutes for them, within the 3 minutes of margin. The three table widths and the sizing added 224 s (design review, SZ1).

Before the sizing tool, on a clean clone held to two cores of an 8-core machine (`taskset -c 0,1`), with an empty HOME and nothing else on those cores, the run of 2026-12-25 at commit de42ed8 took 1416 s: 13 s of installs and layouts, 205 s for the two .dc studies, 42 s of pytest, 514 s for schmitt_ihp (376 s of specification rows and 137 s of its ten planted faults) and 642 s for schmitt_sky130 (457 s of rows and 185 s of its nine faults). That is 24 minutes of the 50-minute budget, and the two sign-offs take 19.3 of the 36 minutes that the plan gives the Schmitt trigger. The run at commit 638fb92, which adds the device tables, took 1491 s: 13 s of installs and layouts, 47 s for the tables of both kits, 186 s for the studies, 55 s of pytest, 507 s for schmitt_ihp (361 s of rows, 145 s of faults) and 682 s for schmitt_sky130 (486 s of rows, 195 s of faults). The run at commit 1ab0104, with the 1 ms ramps and without the SKY130 faults, took 1993 s (893 s for schmitt_ihp and 851 s for schmitt_sky130). On one core, one run at tt, 27 C, 3.3 V on the extracted netlists takes 1.78 s (hyst) and 7.92 s (tran) on SKY130 and 1.45 s and 5.98 s on IHP, against 4.19, 9.46, 3.14 and 6.99 s with the 1 ms ramps. doc/design_review.rst (DR3) gives the accounting.
