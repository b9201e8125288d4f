# paver

paver sizes, draws and signs off a resistor-feedback Schmitt trigger for 3.3 V mixed-signal blocks on IHP SG13G2 and SKY130. The trigger is two inverters in series. R1 (one unit) runs from the input to node `a`, INV1 drives node `m`, INV2 drives the non-inverting output, and R2 (four units in series) feeds the output back to `a`, so that the thresholds are VH = Vinv (1 + R1/R2) and VL = VH - VDD R1/R2 in the limit of infinite gain. paver's sizing tool sets the inverters and the resistor unit from device tables of each kit, one generator draws both layouts with klayout.db, and signoff proves every row of the specification with ngspice on the extracted netlist at tt, ss, ff, sf and fs, at -40, 27 and 125 C and at 3.135, 3.3 and 3.465 V.

| Port | Direction | Function |
|---|---|---|
| in | input | signal input |
| out | output | non-inverting output, rail to rail |
| vdd | supply | 3.3 V |
| vss | supply | ground and substrate |

Nodes `a` and `m` are labelled in the layout, so that benches can probe them.

## Use

paver needs Python 3.11 with numpy, scipy, pandas, klayout, matplotlib and pytest, ngspice 45, KLayout 0.30, Magic 8.3, netgen, xschem, OpenVAF, the process kits under `$PDK_ROOT` (ihp-sg13g2, sky130A) and the installed `signoff` command. On a fresh machine, from the repository's root:

    make          # device tables, sizing, layouts, studies and views, sign-off of each kit, then the datasheets
    make check    # pytest beside signoff run for each kit and the op-amp, then signoff/pending

signoff runs DRC, LVS, R and C extraction, every row of the specification and the planted faults, and prints one line a check. On IHP the rows run on the netlist of `make extracted`, signoff's own extraction made repeatable, because Magic's IHP extraction differs from run to run and about one IHP transient run in a thousand stops on some of its netlists (doc/notes.md, sections Extraction and IHP transients that stop). Its last line is the verdict: only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. pytest also runs `make lvs-klayout` and `make rules-ihp` on the IHP layout. `make check` runs pytest on one core beside the sign-offs, prints its log when they end and prints signoff/pending last. `.ci/run` installs the Debian and Python packages (the latter into a virtual environment under build/), builds the tables, the sized cells, the layouts, the studies and the views, and runs `make check` with an empty HOME, printing the wall time of each stage.

| Target | Result |
|---|---|
| `make tables` | build/tables: transistor tables and resistor unit figures of both kits |
| `make cells` | build/cells: each kit's cell netlist and sizing report, and the Miller op-amp's, from the sizing tool |
| `make sizing` | cells/schmitt_*.spice, cells/miller_ihp.spice and doc/sizing_*.md, copied from build/cells |
| `make layout` | build/gds/schmitt_ihp.gds and build/gds/schmitt_sky130.gds |
| `make signoff` | `signoff run` of signoff/schmitt_ihp.toml, signoff/schmitt_sky130.toml and signoff/miller_ihp.toml |
| `make test-startup KIT=ihp-sg13g2` | the op-amp's start-up bench on the schematic at all 45 conditions through `signoff sim --schematic` |
| `make centroid`, `make ties`, `make cuts` | the array's matching, the tie distances and the second cuts in both GDS files |
| `make window` | the tool's predicted trip points of each committed cell at every condition, against the limits |
| `make extracted` | build/extracted/*/schmitt.spice, signoff's R and C extraction of each layout, made repeatable (doc/notes.md, section Extraction), which the study and IHP's sign-off simulate |
| `make study` | doc/study_*.md, the .dc sweeps and the 10 kHz triangle on the pre-layout and extracted netlists at every condition, and the mismatch of the extracted netlist at tt and where each limit binds, at the supply extremes |
| `make crossings` | doc/crossings_*.md, every MOS corner against each resistor corner through signoff's benches, which CI does not run |
| `make table-report` | doc/device_tables.rst |
| `make views` | `make symbol`, `make lef`, `make model`, `make characterised` and the datasheets under build/doc |
| `make symbol` | cells/schmitt.sym against both cell netlists, and both xschem testbenches (cells/schmitt_tb_*.sch) netlisted by xschem and run by ngspice |
| `make lef` | build/lef/schmitt_*.lef, the abstract of each layout, which signoff checks against the GDS |
| `make model`, `make test-model` | build/views/schmitt.osdi from views/schmitt.va with OpenVAF and a model card a kit, and the model against the extracted transistors at tt, 27 C with 1 ns input edges through 0 and 10 kOhm, into 100 fF and 1 pF and at the three supplies |
| `make characterised` | build/views/*/figures.csv, loop.csv and samples.csv: the .dc loop, input and supply current and the largest source resistance at every condition, and 40 mismatch samples, on each extracted netlist |
| `make datasheets` | doc/datasheet_*.md and their pictures, from the sign-off run stored in doc/runs and the characterisation |
| `make lvs-view` | build/cells/schmitt_ihp.lvs.cdl, the IHP schematic typed for the kit's KLayout LVS deck with the layout's dummies and taps (cells/schmitt_ihp.lvs.toml) |
| `make lvs-klayout` | the kit's KLayout LVS deck on build/gds/schmitt_ihp.gds against cells/schmitt_ihp.lvs.cdl, its run in build/lvs/ihp |
| `make rules-ihp` | the project's own measure of IHP's LU.b and wide-metal spacing rules on build/gds/schmitt_ihp.gds |
| `make test`, `make test-agreement`, `make test-prediction`, `make test-extracted` | pytest, the study against signoff's ramp, the prediction tests, the extracted netlists against the layouts that signoff checks |
| `make bench-tables` | time to build every table, and look-ups a second |
| `make pending` | prints signoff/pending |

signoff compares the committed cell netlists, the IHP LVS view, the LEF abstracts, the sizing reports, the studies, the datasheets and the table report with the ones just built. Everything under build/ is generated and never committed.

## Results

Both kits end in `SIGNOFF PASS` in the clean-clone CI run at commit bb65a20 (two cores, `taskset -c 0,1`, empty HOME, 2314 s in all), with every planted fault caught, 14 on IHP and 12 on SKY130. Each row's worst figure over its conditions and samples, on the netlist that Magic extracts with R and C:

| IHP SG13G2 | Limit | Worst | Where | Margin |
|---|---|---|---|---|
| vh | at least 1.75, at most 2.4 V | 1.8776 V | fs, -40 C, 3.135 V | 127.6 mV |
| vl | at least 0.9, at most 1.55 V | 1.4046 V | sf, 125 C, 3.465 V | 145.4 mV |
| width | at least 0.7, at most 0.95 V | 0.74035 V | ff, 125 C, 3.135 V | 40.4 mV |
| vh_spread | at most 0.02 V | 0.0043326 V | tt, 125 C, 3.3 V, sigma of 40 samples | 15.7 mV |
| delay_rise | at most 10 ns | 6.34 ns | ss, -40 C, 3.135 V | 3.66 ns |
| delay_fall | at most 10 ns | 5.556 ns | ss, -40 C, 3.135 V | 4.444 ns |
| tran_vh | at most 30 mV | 7.587 mV | ss, 125 C, 3.135 V | 22.41 mV |
| tran_vl | at most 30 mV | 7.725 mV | ss, 125 C, 3.3 V | 22.27 mV |
| bistable | at least 2.8 V | 3.1256 V | ff, 125 C, 3.135 V | 325.6 mV |
| area | at most 3000 um2 | 1069.9 um2 | the bounding box of schmitt | 1930 um2 |
| predict_vh | at most 60 mV | 0.154 mV | tt | 59.85 mV |
| predict_vl | at most 60 mV | 0.359 mV | tt | 59.64 mV |
| vh_low_3sigma | at least 1.75 V | 1.8649 V | fs, -40 C, 3.135 V, mean and 3 sigma of 40 samples | 114.9 mV |
| vl_high_3sigma | at most 1.55 V | 1.4171 V | sf, 125 C, 3.465 V, mean and 3 sigma of 40 samples | 132.9 mV |
| width_low_3sigma | at least 0.7 V | 0.72439 V | ff, 125 C, 3.135 V, mean and 3 sigma of 40 samples | 24.4 mV |
| bistable_samples | at least 2.8 V | 3.2918 V | tt, 125 C, 3.3 V, sample 4 | 491.8 mV |

| SKY130 | Limit | Worst | Where | Margin |
|---|---|---|---|---|
| vh | at least 1.75, at most 2.4 V | 1.7955 V | sf, -40 C, 3.135 V | 45.5 mV |
| vl | at least 0.9, at most 1.55 V | 1.5134 V | fs, 125 C, 3.465 V | 36.6 mV |
| width | at least 0.7, at most 0.95 V | 0.7405 V | ff, 125 C, 3.135 V | 40.5 mV |
| vh_spread | at most 0.02 V | 0.0039247 V | tt, 125 C, 3.3 V, sigma of 40 samples | 16.1 mV |
| delay_rise | at most 10 ns | 8.721 ns | ss, 125 C, 3.135 V | 1.279 ns |
| delay_fall | at most 10 ns | 7.184 ns | ss, 125 C, 3.135 V | 2.816 ns |
| tran_vh | at most 30 mV | 10.651 mV | sf, 125 C, 3.135 V | 19.35 mV |
| tran_vl | at most 30 mV | 10.104 mV | ss, 125 C, 3.135 V | 19.9 mV |
| bistable | at least 2.8 V | 3.1229 V | ff, 125 C, 3.135 V | 322.9 mV |
| area | at most 3000 um2 | 1167.6 um2 | the bounding box of schmitt | 1832 um2 |
| predict_vh | at most 60 mV | 1.005 mV | tt | 58.99 mV |
| predict_vl | at most 60 mV | 0.235 mV | tt | 59.77 mV |
| vh_low_3sigma | at least 1.75 V | 1.7848 V | sf, -40 C, 3.135 V, mean and 3 sigma of 40 samples | 34.8 mV |
| vl_high_3sigma | at most 1.55 V | 1.5229 V | fs, 125 C, 3.465 V, mean and 3 sigma of 40 samples | 27.1 mV |
| width_low_3sigma | at least 0.7 V | 0.72481 V | ff, 125 C, 3.135 V, mean and 3 sigma of 40 samples | 24.8 mV |
| bistable_samples | at least 2.8 V | 3.2889 V | tt, 125 C, 3.3 V, sample 10 | 488.9 mV |

The tran deck also prints m_overshoot_v, the largest excursion of node m past a rail at the 1 ns input edges. It was at most 0.302 V on IHP (ff, 125 C, 3.465 V) and 0.328 V on SKY130 (ff, 125 C, 3.465 V). The SG13G2 process specification (sections HV-NMOS and HV-PMOS) rates the HV devices for VGS up to 3.3 V only at gate lengths of at least 0.6 um (nfet) and 0.5 um (pfet). INV2's devices are 0.45 and 0.4 um long, so they run outside that rating at every supply, and their gates also see VDD plus this overshoot at each edge, 3.77 V there. The SKY130 rising delay is over the plan's 7 ns budget and within the 10 ns limit (design review, DR10).

The study (doc/study_ihp.md, doc/study_sky130.md, written by `make studies` at commit bb65a20) runs the plain .dc sweeps and the 10 kHz triangle on the pre-layout netlist and on the extracted netlist that IHP's sign-off also simulates, at all 45 conditions. The .dc trip points are read on a 1 mV grid, so a difference of 1 mV between the netlists is one step.

| Figure | IHP pre-layout | IHP extracted | SKY130 pre-layout | SKY130 extracted |
|---|---|---|---|---|
| VH, lowest | 1.8775 V, fs, -40 C, 3.135 V | 1.8775 V, same | 1.7955 V, sf, -40 C, 3.135 V | 1.7945 V, same |
| VH, highest | 2.2265 V, sf, 125 C, 3.465 V | 2.2255 V, same | 2.3315 V, fs, 125 C, 3.465 V | 2.3315 V, same |
| VL, lowest | 1.1105 V, fs, -40 C, 3.135 V | 1.1105 V, same | 1.0255 V, sf, -40 C, 3.135 V | 1.0265 V, same |
| VL, highest | 1.4055 V, sf, 125 C, 3.465 V | 1.4045 V, same | 1.5115 V, fs, 125 C, 3.465 V | 1.5135 V, same |
| Width, smallest | 0.7410 V, ff, 125 C, 3.135 V | 0.7410 V, same | 0.7420 V, ff, 125 C, 3.135 V | 0.7400 V, same |
| Width, largest | 0.8480 V, ss, -40 C, 3.465 V | 0.8480 V, same | 0.8490 V, ss, -40 C, 3.465 V | 0.8490 V, same |
| Largest triangle shift from .dc | +8.58 mV in VH, ss, 125 C, 3.465 V | +8.04 mV in VH, ss, 125 C, 3.135 V | -9.05 mV in VL, ss, 125 C, 3.465 V | +10.72 mV in VH, ss, 125 C, 3.465 V |

The largest difference between the netlists is 1 mV on IHP and 5 mV in the SKY130 width (sf, 125 C, 3.465 V). The smallest margin of mean less 3 sigma over 40 samples at the supply extremes is that of the width at ff, 125 C, 3.135 V: 19.8 mV on IHP and 30.3 mV on SKY130. The crossings of every MOS corner with each resistor corner (doc/crossings_ihp.md, doc/crossings_sky130.md) meet every row.

## Miller op-amp

The preamplifier's first op-amp is a two-stage Miller op-amp on IHP SG13G2, sized by `python -m paver size --kit ihp-sg13g2 --block miller` from the device tables alone (cells/miller_ihp.spice, doc/sizing_miller_ihp.md). It has a pfet input pair in its own well at the tail, an nfet mirror, an nfet common-source second stage with a pfet current-source load, and compensation by three cap_cmim units in series with an rhigh nulling resistor. Its bias is its own constant-gm reference on an rhigh resistor, with a start-up switch, and there is no bias pin.

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | non-inverting and inverting inputs |
| out | output | output, into 10 pF beside 100 kOhm |
| vdd, vss | supply | 3.3 V and ground |

Nets core_p and bias_n are the reference's gate lines, which the start-up bench holds at their zero-current voltages. The amp bench (benches/amp.sp) reads the loop gain of a unity follower through a Middlebrook probe and the output range and THD of a gain-4 stage referred to VDD/2. The start-up bench (benches/startup.sp) reads the supply current 10 us after the held reference is released. The layout is not drawn yet, so signoff holds every row on the schematic and lists the rows that it fails for the missing layout in signoff/pending. In the clean-clone CI run at commit 836f11c, `signoff run signoff/miller_ihp.toml` met every row on the schematic at all 45 conditions, and caught its one fault:

| Row | Limit | Worst | Where |
|---|---|---|---|
| gain | at least 70 dB | 73.83 dB | ff, 125 C, 3.135 V |
| ugb | at least 5 MHz | 5.548 MHz | ss, -40 C, 3.135 V |
| phase_margin | at least 60 deg | 75.69 deg | ff, -40 C, 3.135 V |
| swing_low | at most 0.3 V | 0.0910 V | ff, 125 C, 3.3 V |
| swing_high | at least 3.0 V | 3.0941 V | ff, 125 C, 3.135 V |
| thd | at most -60 dB | -79.55 dB | ss, -40 C, 3.135 V |
| startup | at least 50 uA | 115.3 uA | ss, -40 C, 3.135 V |
| startup_check | within 30% of the prediction | -0.99%, +0.25% at most | ss, -40 C, 3.3 V |
| supply_floor | at least 50 uA | 115.8 uA | ss, -40 C, 3.135 V |
| bias_check | within 30% of the prediction | -0.77% | tt, -40 C, 3.135 V |

The fault startup_deleted, the start-up switch deleted, leaves the start-up row at 0.046 uA at most over the 45 conditions. The table below sets the tool's predictions against ngspice (predicted / simulated) at tt and at the worst condition of each row of that run. The core current is simulated in a plain ngspice operating point of the follower, from the drain current of the reference's wide devices.

| Condition | Gain (dB) | UGB (MHz) | Phase margin (deg) | Supply current (uA) | Core current (uA) |
|---|---|---|---|---|---|
| tt, 27 C, 3.3 V | 74.9 / 75.3 | 9.59 / 9.17 | 85.7 / 79.4 | 256.6 / 255.4 | 11.63 / 11.61 |
| ff, 125 C, 3.135 V (worst gain) | 73.0 / 73.8 | 18.39 / 17.49 | 82.1 / 76.0 | 802.8 / 800.3 | 38.05 / 38.05 |
| ss, -40 C, 3.135 V (worst ugb, supply_floor) | 75.0 / 75.0 | 5.77 / 5.55 | 88.1 / 81.6 | 116.4 / 115.8 | 5.13 / 5.10 |
| ff, -40 C, 3.135 V (worst phase_margin) | 75.1 / 75.4 | 12.35 / 11.60 | 83.7 / 75.7 | 247.4 / 245.5 | 11.11 / 11.05 |

## Status

Both cells are sized by the tool, drawn, and signed off with every planted fault caught. The study covers both netlists of both kits, the triangle, the mismatch at the supply extremes and the crossings. On IHP the kit's own KLayout LVS deck also matches the layout, and the project measures LU.b and the wide-metal spacing rules (doc/notes.md, section KLayout LVS and rule measures on IHP). The hand-over views are built on both kits: the xschem symbol with a testbench a kit, the LEF abstract that signoff checks, the Verilog-A model compared with the transistors at 1 ns edges through 0 and 10 kOhm of source resistance, and the datasheet (doc/notes.md, section Views). The Miller op-amp on IHP is sized and meets every row on its schematic, and its layout is not drawn yet (doc/notes.md, section Miller op-amp). The SKY130 Miller op-amp and the folded cascodes are not built yet. signoff/pending lists every unmet figure and every part still to be built.

## Documents

| Document | Contents |
|---|---|
| doc/sizing_ihp.md, doc/sizing_sky130.md, doc/sizing_miller_ihp.md | the sizing tool's sizes, predicted figures and steps |
| doc/study_ihp.md, doc/study_sky130.md | the study of both netlists at 45 conditions, the triangle, margins and mismatch |
| doc/crossings_ihp.md, doc/crossings_sky130.md | the worst figure of each row at the crossings of MOS and resistor corners |
| doc/datasheet_ihp.md, doc/datasheet_sky130.md | the datasheet of each kit: pins, electrical characteristics over the 45 conditions and mismatch, input and supply current, the largest source resistance, layout and plots |
| doc/device_tables.rst | the device tables at one reference bias, and the resistor units |
| doc/notes.md | layout, extraction, tables, sizing, benches, faults and run history, each figure with its run |
| doc/design_review.rst | every review finding with its case, fix and the test or run that covers it |
