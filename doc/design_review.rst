Design review
=============

The findings below come from the design review of the plan, held before design work began, in which each finding was shown with a failing case. This table records, for each finding, the case, its severity, the fix taken and the test or run that now covers it. A finding whose part is not built yet says so and names the step that will cover it. Cases from a second review of the plan (R2-1 to R2-4) follow the first review's DR1 to DR13, and after them the cases of the review of the first landed block, the IHP cell at commit 9937b58 (B1 to B8), of the review of the changes that the SKY130 cell made to the plan (S1 to S5), of the review of the windowed ramp that fits both kits into the Schmitt trigger's CI share (W1 to W5), of the third review after both kits were signed off (T1 and T2), and of the review of the sizing tool (SZ1 to SZ9). The faults met while the study was built on the extracted netlists follow (ST1 to ST3), and then the review of that change (SR1 to SR11). The review of the hand-over views (V1 to V10) saw only the requirements, the plan and a summary of the change. The findings of the review of the preamplifier plan and of the op-amp work orders (OR1 to OR3, OW1 to OW5) follow; OR4 to OR6 concern the CI budget and the tiled top and are not yet built on. The review of the IHP Miller op-amp (MR1 to MR10) saw only the requirements, the plan and a summary of the change.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Under signoff's sky130 environment (``ngbehavior=hsa``) a .dc sweep recomputes every point from scratch and loses its branch, so trip points and the shifts and delays that rest on them come out wrong.
     - serious
     - Every sign-off deck (benches/hyst.sp, benches/tran.sp) takes its DC trip points from a quasi-static ramp pair in the same run. The .dc sweeps stay in the study (paver.hysteresis).
     - tests/test_hysteresis.py::test_ramp_agrees_with_dc holds signoff's ramp to the plain .dc sweep within 2 mV at tt, 27 C, 3.3 V on both kits, and on SKY130 also at sf, -40 C, 3.135 V and fs, 125 C, 3.465 V (where VH is lowest and VL highest) and at ss, -40 C, 3.135 V and ff, 125 C, 3.135 V (where the model bins of DR6 part).
   * - DR2
     - Minimum-width res_xhigh_po units give a 3-sigma VH of 63 to 66 mV from ratio mismatch alone, over the 60 mV limit.
     - serious
     - The sizing tool (paver.schmitt) budgets each 3-sigma figure as the root sum of squares of INV1's offset, which moves VH and VL by 1 + R1/R2 times itself, and of the sigma of R1/R2 times the fold model's change of the figure per unit change of ln(R1/R2). The offset sigma comes from 100 copies of INV1 in one mismatch run, and the ratio's sigma from 100 samples of a 1 um unit scaled by the root of the unit's area. The tool takes the narrowest of the kit's unit widths whose 3-sigma VH at tt is at most 45 mV and whose mean less 3 sigma stays 20 mV inside each binding limit (T2). It predicts 68.4 mV of 3-sigma VH for 0.35 um SKY130 units, in line with this case, and takes 2.85 um by 27.875 um units on SKY130 and 2 um by 28.12 um on IHP, where the width's margin after 3 sigma sets the unit (doc/sizing_ihp.md, doc/sizing_sky130.md).
     - tests/test_schmitt.py::test_predicted_sigma_against_the_study holds the predicted VH sigma at tt on SKY130 within 0.7 to 1.4 times the study's 40 samples. The IHP ratio sigma of a 1.41 um by 19.45 um unit, which the tool scaled from the 1 um unit to 1.14%, measured 1.120% in doc/device_tables.rst. signoff row vh_spread on both kits: in ``signoff run`` on the tree of commit 5e5eb98 the largest sigma of VH was 4.33 mV on IHP and 3.92 mV on SKY130, both at 125 C.
   * - DR3
     - Signing off in both ``make`` and ``make check`` and counting too few runs put CI near 58 minutes on 2 cores before installs.
     - serious
     - .ci/run builds the inputs of sign-off without signing off and then runs ``make check``, which runs ``signoff run`` once per kit. Bistable is in the hyst deck and delay in the tran deck, so each run loads the models once. Every stage prints its wall time. To fit the Schmitt share of 36 minutes with the faults of both kits, the ramps move slowly only through a window round each trip point's limits (W1), and the tran deck holds the ramp copies at their rails during the triangle run (W4).
     - Each CI run's stage times. IHP alone on two cores: 504 s with C extraction (clean-clone run at commit 6ce6195), and 1028 s with R and C and ten faults (clean-clone run at commit b819d79: 703 s of rows, 296 s of faults). R and C make a hyst run 1.3 times and a tran run 1.6 times as long on one core. Both kits on two cores, clean-clone run at commit 1ab0104: 1993 s in all, of which 184 s for the two .dc studies, 53 s of pytest, 893 s for IHP (614 s of rows, 279 s of faults) and 851 s for SKY130 (rows only). The SKY130 faults then came, and the share of 36 minutes for both kits' sign-off with faults was met as follows. The plan's SKY130 model load of 4.4 to 5 s is not seen with signoff's model files: a sign-off deck cut down to one .op ran in 0.25 s, so the time is in the transients. Of the 330 runs a kit, 240 are mismatch samples of the hyst deck, 45 the hyst deck at the corners and 45 the tran deck, and each of the three width-row faults runs the hyst deck 45 times. The ramps now move slowly only through a window round each trip point's limits (W1), 328 us of ramp instead of 1 ms, and the tran deck holds the ramp copies at their rails during the triangle run (W4). On one core, at tt, 27 C, 3.3 V on the extracted netlists, a hyst run fell from 4.19 to 1.78 s on SKY130 and from 3.14 to 1.45 s on IHP, and a tran run from 9.46 to 7.92 s and from 6.99 to 5.98 s. The tran run is now most of the rest, in its 105 us triangle at 15 ns steps. Clean-clone run at commit de42ed8 on two cores, with every fault of both kits: 1416 s in all, of which 205 s for the two .dc studies, 42 s of pytest, 514 s for IHP (376 s of rows, 137 s of ten faults) and 642 s for SKY130 (457 s of rows, 185 s of nine faults). Both sign-offs took 1156 s (19.3 minutes) against the share of 36 minutes. No row, condition, sample or fault was dropped. With the sizing tool, clean-clone run at commit 1f2b204 on two cores: 1757 s in all, of which 132 s for the 180 tables, 139 s for the sizing of both kits, 173 s for the studies, 85 s of pytest, 564 s for IHP (387 s of rows, 177 s of 13 faults) and 649 s for SKY130 (438 s of rows, 210 s of 12 faults), doc/notes.md, section CI run time. With the study of both netlists in CI, clean-clone run at commit bb65a20 on two cores: 2314 s in all, of which 800 s for the studies, 529 s for IHP and 603 s for SKY130.
   * - DR4
     - signoff runs LVS with Magic and netgen only, while the specification asks for the kit's KLayout LVS deck on SG13G2.
     - normal
     - ``make lvs-klayout`` with the kit's deck, called by pytest, with the two LVS layout faults as command faults.
     - ``make lvs-klayout`` runs the kit's run_lvs.py on build/gds/schmitt_ihp.gds against cells/schmitt_ihp.lvs.cdl and reads the verdict from the deck's report (.lvsdb) and its log, which must agree. The deck extracts the shorted dummies as rhigh units and the taps as ptap1 and ntap1 devices between vss and the substrate and between vdd and the well, and it compares the taps' area and perimeter. ``make lvs-view`` therefore types the LVS view from cells/schmitt_ihp.spice and cells/schmitt_ihp.lvs.toml, which states the dummies and the tap strips that the layout draws (section KLayout LVS of doc/notes.md). tests/test_lvs_klayout.py runs the target on the built layout, a view short of one dummy that must not match, and a missing, garbled or cut report, a log with no verdict and a log that disagrees with its report, which must fail. The faults a_shorted_to_out_klayout and r2_opened_klayout hold the two LVS layout faults against the deck on every IHP sign-off.
   * - DR5
     - A fine sweep that starts inside the window lands on either branch, and two cells in one sweep read the same trip.
     - serious
     - paver.hysteresis holds one cell a sweep and fails unless out is within 0.1 V of its rail at the first point of each fine sweep. The fine sweeps start at the rails and run 20 mV past the coarse trip: on SKY130 a start 20 mV below the coarse VL, solved from scratch as every first point of a .dc is, found out at 3.99 V in a mismatch sample. At the switching point Newton gets 1000 iterations (itl2) before source stepping, and gmin stepping is off, because both a Newton cut short with gmin stepping after it landed on solutions far off the rails. A sweep in which a, m or out leaves the rails by more than 0.5 V fails.
     - tests/test_hysteresis.py::test_sweep_starts_on_its_rail, at 0.099 and 0.101 V from each rail, and the fault same_direction_study.
   * - DR6
     - ``ngbehavior=hsa`` also changes the sky130 device models: nf above 1 is read per finger, and an nf = 1 nfet draws about 2% more than in plain mode.
     - serious
     - Every plain sky130 run sets ``.option wnflag=1`` and ``ngbehavior=spe``. The rest of the difference was the model bin: under hsa ngspice keeps only the bin whose range holds the instance (min <= size < max, W per finger), while plain ngspice takes the bin below a shared edge, and the cell's devices sit on shared edges (nfet W 1 um L 4 um: nhv_model.45 plain, .37 under hsa). The bins part at ss and ff, whose parameter files shift the active width by 22.5 nm. spe keeps the bins as hsa does and does not restart the operating point at each .dc point.
     - tests/test_devices.py: seven devices of the cell (nfet and pfet with nf 1 and 2, both INV1 and INV2 sizes, the resistor unit) at five bias points under signoff's start file and the project's, at every corner and -40, 27 and 125 C, within 0.1%. All agree to ten digits. Without spe the largest differences were 2.80% (nfet 1/4 um, ss) and 5.30% (pfet 2/0.5 um, nf = 2, ss), and test_plain_mode_takes_the_bin_below keeps the test able to see them.
   * - DR7
     - A single INV1 nfet cannot be narrowed far enough for the narrowed-nfet fault without leaving the model's range.
     - normal
     - INV1 is built from parallel unit devices, each a repeated instance without m=, and the sizing tool keeps at least two nfet units. tests/faults/inv1_nfet_narrowed.patch removes one of the two, which leaves one unit of the kit's legal size, and the tool then predicts VH 2.5594 V at fs, 125 C, 3.465 V on SKY130 and 2.4957 V at sf, 125 C, 3.465 V on IHP.
     - The faults inv1_nfet_narrowed (spec:vh) and inv1_nfet_narrowed_window (``make window``) on both kits, caught in ``signoff run`` on the tree of commit 5e5eb98. tests/test_schmitt.py::test_narrowed_nfet_fault_is_legal_and_leaves_the_window checks the planted unit against the kit's limits and the predicted VH against 2.45 V.
   * - DR8
     - A single ramp up and back still shows a width when its falling half is made rising, so the same-direction fault can pass.
     - normal
     - The ramp is two copies of the cell in one transient, one ramped up from 0 V and one down from VDD, each from its own operating point.
     - IHP: the faults same_direction_ramps and same_direction_study (tests/faults/same_direction_sweeps.patch) make the downward ramp and the study's downward sweeps run upward, and must fail the width row and the study's agreement test. SKY130: the same patch and the same two faults, in signoff/schmitt_sky130.toml. Both faults are caught on both kits in the clean-clone run at commit de42ed8 (width 0 V at all 45 conditions).
   * - DR9
     - VH centred at 2.075 V puts VL at 1.5515 V at fs, 125 C, 3.465 V, over its limit.
     - serious
     - The sizing tool centres INV1's pfet count for its two nfet units: a continuous count, by bisection, that makes the smallest margin to the four VH and VL limits over the 45 conditions largest, and then the whole counts either side with two to four nfet units. Both kits take 5 pfet units. The tool predicts 45.0 mV at sf, -40 C, 3.135 V (VH low) and 38.2 mV at fs, 125 C, 3.465 V (VL high) on SKY130, where one pfet unit moves the smallest margin by about 60 mV (SZ5), and 127.7 mV and 145.4 mV on IHP.
     - signoff rows vh and vl at 45 conditions on both kits. In ``signoff run`` on the tree of commit 5e5eb98: SKY130 VH 1.7955 V at sf, -40 C, 3.135 V and VL 1.5134 V at fs, 125 C, 3.465 V (45.5 and 36.6 mV of margin), IHP VH 1.8776 V at fs, -40 C, 3.135 V and VL 1.4046 V at sf, 125 C, 3.465 V. tests/test_schmitt.py::test_smallest_margin_in_both_orders holds the search to unequal margins in either order.
   * - DR10
     - INV1's channel length, not INV2, sets the delay (5.0 to 13.3 ns for L = 4 to 8 um on sky130).
     - normal
     - The sizing tool takes INV1's length as the shortest at which some INV2 of 1 to 4 units keeps the width 40 mV above its limit at every condition, and then INV1 at one and two times its units with each such INV2, by the least gate area within 7 ns in an ngspice transient of the cell at ss, 3.135 V and the three temperatures. R2 draws current from INV2's output, so INV2's size moves the width: on SKY130 at L = 3.5 um the smallest width is 0.7293, 0.7369, 0.7394 and 0.7407 V with INV2 of 1 to 4 units. Both kits take INV2 of four units, at L = 3.5 um on SKY130 and 3 um on IHP. Twice INV1's units were slower on both kits (7.56 against 6.56 ns on SKY130).
     - signoff rows delay_rise and delay_fall at 45 conditions. In ``signoff run`` on the tree of commit 5e5eb98 the longest rising delay was 8.721 ns on SKY130 (ss, 125 C, 3.135 V) and 6.34 ns on IHP (ss, -40 C, 3.135 V). On SKY130 that is over the 7 ns budget and within the 10 ns limit. The resistor unit, chosen after the delay, adds capacitance to node a, and the tool's own figure with the final unit is 7.01 ns on the schematic. tests/test_schmitt.py::test_predicted_delay_against_the_tran_deck holds the tool's delay to the tran deck within 10% on IHP.
   * - DR11
     - Nodesets on the outputs alone, and gmin or source stepping, let both copies of the bistable pair settle in one state.
     - serious
     - Each copy has nodesets on a, m and out at its state's values, the operating point runs with gminsteps=0, srcsteps=0 and itl1=1000, and the deck sets gap_v to zero unless each output is within 0.3 V of its rail.
     - Both kits: signoff row bistable at 45 conditions, the project's own row bistable_samples in each of 40 mismatch samples at tt, -40, 27 and 125 C and 3.3 V, and tests/test_benches.py with stand-in outputs 0.29 and 0.31 V from each rail. SKY130 at commit 8452435: smallest gap 3.111 V at ff, 125 C, 3.135 V, the point where the review saw the metastable state.
   * - DR12
     - signoff's statistic "3sigma" holds the mean plus and minus 3 sigma, so a 60 mV maximum on it compared about 2.1 V with 0.060 V.
     - normal
     - The locked row holds the sigma of VH to 20 mV.
     - The locked limits, compared by signoff's lock check.
   * - DR13
     - With trapezoidal integration, and in one sample with gear alone, the kit's res_xhigh_po ran away in a ramp.
     - serious
     - Transient decks integrate with gear at reltol = 1e-4 and print an error when a, m or out leaves the rails by more than 0.5 V. On the SKY130 cell that was not enough: a Newton step at a switching event landed on a spurious solution with node a up to 3e7 V off the rails in 2 of 360 hyst mismatch runs and 3 of 45 tran runs on the schematic, and trtol = 1 or backward Euler alone moved the runaways to other samples. Each transient now runs again in the same run when a node leaves the rails, with trtol = 1 and then with backward Euler as well, and the run fails if the third attempt still leaves them. The study's .dc sweeps met the same solutions (see DR5).
     - Both kits: every signoff run, 45 conditions and 240 samples. In ``signoff run signoff/schmitt_sky130.toml`` at commits 8452435 and 1ab0104, 2 of 330 runs took a second attempt, and one of them (hyst, tt, 125 C, sample 22) a third. tests/test_benches.py runs both decks on a stand-in cell with node a 0.49 and 0.51 V past a rail, and runs the hyst deck in signoff's environment on a SKY130 sample whose first attempt runs away. tests/test_hysteresis.py holds the study to the same rail check.
   * - R2-1
     - Mismatch is sampled only at tt, so a corner margin can be smaller than the figure's own 3-sigma spread. On IHP with 1 um rhigh units the width at ff, 125 C, 3.135 V had a 40 mV margin and a 35 mV 3-sigma spread (sigma 11.8 mV in 40 samples of ``python -m paver.hysteresis --samples 40`` on the schematic of commit f9531f5).
     - serious
     - The rhigh units were widened to 2 um, which brought the width sigma there to 5.6 mV (doc/study_ihp.md). signoff/schmitt_ihp.toml adds three rows of the project's own that hold mean less or plus 3 sigma of 40 samples to the limit where each binds: VH at fs, -40 C, 3.135 V, VL at sf, 125 C, 3.465 V and the width at ff, 125 C, 3.135 V.
     - Both kits: signoff rows vh_low_3sigma, vl_high_3sigma and width_low_3sigma, and the mismatch tables of doc/study_ihp.md and doc/study_sky130.md. On SKY130 (sf, -40 C, 3.135 V; fs, 125 C, 3.465 V; ff, 125 C, 3.135 V) they read 1.7838, 1.5245 and 0.71976 V at commit 8452435.
   * - R2-2
     - A folded-cascode preamplifier that just meets 5 MHz into 10 pF has a gain of about 30 dB into the trigger's 100 kOhm input, and its output resistance adds to R1.
     - serious
     - The amp bench is to load the op-amp with 100 kOhm beside the 10 pF, and the joined blocks' trip points are to be checked.
     - Not built yet. The rule is on signoff/pending under the op-amp rows.
   * - R2-3
     - A Verilog-A view with thresholds and delay only draws no input current, so it hides the effect of a source resistance.
     - normal
     - The view is to hold R1 and R2 and be compared with the transistor netlist at 0 and 10 kOhm of source resistance, and the datasheet is to state the input current and the largest source resistance.
     - Not built yet. The rule is on signoff/pending under paver:views:veriloga.
   * - R2-4
     - Swing rows without a method can pass on a clipped output that no longer amplifies.
     - normal
     - The output levels are to be the ends of the range where the closed-loop output follows the input within a stated error, at 3.135 V.
     - Not built yet. The rule is on signoff/pending under the op-amp rows.
   * - B1
     - signoff extracted capacitance only (the default ``parasitics = "c"``), while the specification asks for R and C. With ``"rc"`` at commit 9937b58 the hyst run at tt, 27 C, 3.3 V, sample 20 stopped with "Timestep too small" at the falling trip of the downward ramp (t = 623.717 us), so vh_spread, the three own 3-sigma rows and bistable_samples had no value.
     - serious
     - ``parasitics = "rc"`` in signoff/schmitt_ihp.toml. ngspice gives up on a time point after itl4 Newton iterations. Runs of that sample with itl4 at 5, 99 and the default of 10 were identical, so ngspice applies at least 100. It then retries with a step cut by 8 from the last unconverged iterate, not from the last accepted point, and in that sample every retry failed down to 3.75e-19 s. A transient restarted from the last accepted point, with every node of the downward copy set by .ic, switched normally at VL = 1.2416 V, so the circuit has a solution there. Both transient decks now set ``itl4=1000``. The sample passed with itl4 at 101, 150, 300, 500 and 1000. Over 40 samples at tt, 27 C, 3.3 V (the hyst deck of commit 94ed52d on its R and C extraction, run with and without the option) it cut the rejected time points from 1366 to 429. The IHP hyst run at ff, 27 C, 3.135 V stopped the same way in one extraction of the tool-sized cell (time 177.5 us, at node xdown.vdd__label2xt9), and converged again in the same deck with trtol = 1, backward Euler, a 0.1 us maximum step, looser abstol and vntol, or rshunt = 1e12. Both transient decks now set rshunt = 1e12, a 1 Tohm resistor from every node to ground.
     - IHP: every run of ``signoff run signoff/schmitt_ihp.toml`` with R and C (45 conditions of each deck and 120 samples). 900 samples of the hyst deck (300 at each of -40, 27 and 125 C, tt, 3.3 V) with R and C, through ``signoff sim``: before the option 899 of 900 runs gave a value (sample 20 at 27 C stopped), and with it on the tree of commit 94ed52d all 900 did. The worst figure of every row with C and with R and C is tabled in doc/notes.md, section Extraction. The 330 runs of that extraction, replayed with rshunt from their stored decks, all converged without a second attempt, and ``signoff run`` on the tree of commit 5e5eb98 ran every run of both kits. The CI run of commit c7ea643 stopped again the same way on another extraction (ST2).
   * - B2
     - The generator drew a layout without a word for an INV1 nfet of w = 0.1 um, under the kit description's w_min of 0.30 um, and the kit's PCells draw broken devices for some sizes.
     - serious
     - paver.layout.schmitt.check_sizes refuses, before anything is drawn, every w and l under the minimum, over the maximum or off the grid of the kit description's [limits], which holds the PCell library's limits for the nfet, the pfet and the resistor. The message names the instance, the value and the limit, and no file is written.
     - tests/test_layout.py: a case just past each of the twelve limits and one at each (0.299 um fails and 0.300 um passes), an off-grid size, a kit description without a limit, and the command on w = 0.1 um writing no file.
   * - B3
     - The centroid check took any unit with both ends on one net as a dummy. With both dummies tied to out it passed, and LVS passed too, because it drops shorted dummies. The layout test compared the drawn order with resistor_array.order, the function that drew it.
     - normal
     - The check holds each dummy to vss and names a shorted unit on any other net. The layout test holds the drawn order to the order written out in the test.
     - The fault dummies_tied_to_out (tests/faults/dummies_tied_to_out.patch) must fail ``make centroid``, and tests/test_layout.py holds dummies on out, on vdd and on vss at either end.
   * - B4
     - The three own 3-sigma rows of signoff/schmitt_ihp.toml name their binding conditions as written constants that nothing checked, so after a resize they would keep passing at conditions that no longer bind.
     - normal
     - paver.hysteresis.binding reads the margins table of the study, and a test holds each own 3-sigma row to the condition where its limit binds there.
     - tests/test_hysteresis.py::test_own_3sigma_rows_sit_where_each_limit_binds, and the parser's cases of a missing, garbled or empty table.
   * - B5
     - This table stated the root-sum-of-squares budget (DR2) and the centred sizing (DR9) as taken, said that samples are not held to the bistable row (DR11) while bistable_samples holds them, and named no run for the delay of DR10. The README said that every figure is proved over the supply range, while the prediction rows are not measured and the VH spread runs at 3.3 V.
     - normal
     - DR2 and DR9 say what is done and what waits for the sizing tool, DR11 names bistable_samples, DR10 names the commit of each run, and the README says which rows run where and that the prediction rows are not measured.
     - Read against signoff/schmitt_ihp.toml and signoff/pending in this change.
   * - B6
     - The only substrate tie was a ptap under the nfets and the only well tie an ntap over the pfets. The nfet N+ and the pfet P+ faced each other 2.8 um apart across the NWell edge with no tie between them, the farthest P+ lay 18.11 um from the ntap (LU.a allows 20 um), and the resistor array had no tie of its own, its far corner 34.32 um from the ptap.
     - serious
     - A substrate tie row and a well tie row stand between the nfet and the pfet rows, and each row is kept short enough that every point of its diffusion lies within 10 um of a tie of its kind (``tie_reach``). Two substrate strips run along the array. The largest distances are now 2.91 um (N+), 9.37 um (P+) and 15.19 um (resistor body), and the area grows from 898.72 to 991.62 um2.
     - tests/test_layout.py holds the built layout to the reach, and checks the measure against hand calculations and just past the reach. The fault tie_rows_removed (tests/faults/tie_rows_removed.patch) must fail ``make ties``.
   * - B7
     - Every Via1 and Via2 on vdd, vss and out was a single cut (42 of them), and each INV2 gate had one contact, so one open cut floats half of INV2's gate or drops a supply.
     - normal
     - The router gives every access and every change of layer on vdd, vss and out a second cut on the neighbouring grid node, and every gate head carries at least two contacts, on a widened poly head where the gate is short.
     - ``make cuts`` and tests/test_layout.py on the built layout, with cases of a single via, a pair, a pair on separate metal, and gates with no, one and two contacts.
   * - B8
     - Routing metal crossed the resistor bodies unevenly: Metal2 covered 1.42 um2 of one dummy and 0.27 um2 of the other, and a Metal3 track 5.12 um2 of one unit and none of the others.
     - normal
     - The router keeps both routing metals off the resistor bodies, so routes pass round the array above and below its heads.
     - The centroid check fails when the routing metal over two units differs by more than one grid pitch of wire (0.1 um2), with cases 0.09 and 0.11 um2 apart in either order, and tests/test_layout.py finds no metal over any unit of the built layout.
   * - S1
     - The SKY130 cell changed the plan in four places: plain runs in ngspice's spe mode (DR6), a rerun of a transient that leaves the rails (DR13), study sweeps from the rails with a rail check (DR5), and INV2 of two units. One reviewer, given only the requirements, the plan and these changes, ran a self-made ramp deck without nodesets at tt, -40 and 125 C, seeds 1 to 180, under hsa. Ten of 360 runs left the rails. Nine ran away at a switching event and were rescued by the second attempt, and in seed 58 at -40 C the operating point before the transient put node a at -228 V, which no rerun changes.
     - serious
     - The project's decks already set nodesets on a, m and out of each ramp copy at its starting state and solve that operating point with gmin and source stepping off (DR11). In the hyst deck, run in signoff's environment on the SKY130 schematic at tt, -40 and 125 C and 3.3 V, seeds 28, 58 and 65 all gave both trip points in the first attempt.
     - The run of seeds 28, 58 and 65 through paver.spice with signoff's start file, at commit 1ab0104. No test holds it.
   * - S2
     - The same review: the 0.5 V rail check cannot tell the coupling of the 1 ns input edges into m from a runaway. On the schematic, m overshoots VDD by 0.514 V (one INV2 unit) and 0.482 V (two units) at ff, 125 C, 3.135 V, by 0.490 V with two units at ff, 125 C, 3.465 V, and by 0.528 V with two units with ss transistors and low resistance at 125 C and 3.465 V, a crossing that the plan runs outside CI. The second INV2 unit costs 0.74 ns of rising delay at ss, 125 C, 3.135 V.
     - serious
     - Taken with the third review's T1: a transient runs again when a node leaves the rails by more than 1 V, which no solution of the cell reaches, and the tran deck prints m's largest excursion past either rail as m_overshoot_v. INV2 is sized by the sizing tool, which takes four units on both kits.
     - tests/test_benches.py: the rail check with node a 0.99 and 1.01 V past each rail, and the first-cut SKY130 cell with one INV2 unit at ss, 125 C, 3.465 V and ff, 125 C, 3.135 V without a second attempt (m 0.466 and 0.514 V over VDD). In ``signoff run`` on the tree of commit 5e5eb98 no transient of either kit took a second attempt, and m_overshoot_v was at most 0.328 V on SKY130 and 0.302 V on IHP, both at ff, 125 C, 3.465 V. The crossings are not run yet (paver:study:crossings).
   * - S3
     - The same review: the SKY130 first cut misses two of the plan's own design margins. The extracted rising delay of 7.607 ns at ss, 125 C, 3.135 V is over the 7 ns budget of DR10, and the extracted width of 0.73895 V at ff, 125 C, 3.135 V is 38.9 mV above 0.70 V, against the 40 mV the plan's sizing step asks for (41.0 mV in the plain study of the schematic).
     - normal
     - The sizing tool holds both goals. SKY130: INV1 at L = 3.5 um with INV2 of four units, a predicted smallest width of 0.7407 V at ff, 125 C, 3.135 V and a delay of 6.56 ns with the unit of the delay step.
     - In ``signoff run`` on the tree of commit 5e5eb98 the extracted SKY130 width was 0.7405 V at ff, 125 C, 3.135 V, 40.5 mV above its limit. The extracted rising delay of 8.721 ns is still over the 7 ns budget (DR10), because the wider resistor units of T2 load node a.
   * - S4
     - The same review: with ``.option seed`` the mismatch draws of spe and hsa agree instance by instance, plain mode's do not, and the draws follow the order of the instances in a deck. The study's one-cell .dc deck therefore cannot reproduce signoff's sample k, whose deck holds four copies of the cell.
     - normal
     - Open. The study's mismatch tables are separate draws with the same seeds, and the supply-extreme Monte Carlo is still to be run (paver:study:mismatch_supply).
     - IHP: tests/test_hysteresis.py::test_study_samples_match_signoff_samples_ihp compares three samples within 2 mV. SKY130: not covered.
   * - S5
     - The same review, from reasoning and ngspice's source: a .dc point that does not converge from its neighbour is solved again from scratch, which inside the window can land on either branch or on the unstable one, all within the rails. The study's 0.5 V rail check would also pass a spurious out of up to 3.8 V.
     - normal
     - The study's rail check is 50 mV, since no node of a dc solution lies past a rail. A check that each fine sweep crosses VDD/2 exactly once is not written.
     - tests/test_hysteresis.py::test_study_fails_a_node_past_the_rails, with node a 0.049 and 0.051 V past a rail. The single crossing is not covered.
   * - W1
     - To fit the CI share (DR3), each ramp of the hyst and tran decks moves at 3.3 V/ms (1 mV a 0.3 us step) only through a window 150 mV past both limits of its trip point, 1.6 to 2.55 V rising and 1.7 to 0.75 V falling, and covers the rest in 20 us on each side, so a ramp run lasts 328 us instead of 1 ms. One reviewer, given only the requirements, the plan and this change, ran both decks old and new at all 45 conditions on each kit's schematic. VH, VL and width moved by at most 0.87 mV, one input step, and gap_v did not move. The tran shifts moved by at most 0.86 mV and the delays by at most 0.024 ns. Every trip point lies at least 190 mV inside its window.
     - sound
     - None needed.
     - tests/test_hysteresis.py::test_ramp_agrees_with_dc at its six conditions, within 2 mV of the plain .dc sweep.
   * - W2
     - The same review: a trip point outside its window is read on the fast part of the ramp. An ideal stand-in cell with trip points on both sides of every window edge read at most 8 mV off outside the window (VL 1.7319 V against 1.7242 V) and within 0.02 mV just inside (1.6007 V). The real cells on a plain 88 V/ms ramp with 0.3 us steps read VH 13 to 19 mV low and VL 8 to 23 mV high.
     - sound
     - None needed. The error is under 30 mV against the window's 150 mV margin, so an out-of-limit trip point cannot read as in-limit. A figure read outside its window is not a DC value, and doc/notes.md, section Benches, says so.
     - The review's runs. No test holds it.
   * - W3
     - The same review: a same-direction patch that keeps the old 1 ms upward ramp in the 328 us run never crosses VL, so the measure fails and the run is voided instead of failing the width row.
     - normal
     - tests/faults/same_direction_sweeps.patch was made again against the new decks. It gives the downward copy the upward copy's own ramp, and the width is then 0 V. The review's further fix, printing a width of 0 when a measure fails, is not taken, because a run whose measure fails is voided and fails its row in sign-off already, and only a planted fault needs the width row to catch it.
     - The faults same_direction_ramps on both kits, caught in the clean-clone run at commit de42ed8.
   * - W4
     - The same review: in the tran deck the windowed ramps reach 1.88 V and 1.42 V by the end of the 105 us triangle run, so a ramp copy switches during it at 5 of the 45 SKY130 conditions (among them ff, 125 C, 3.465 V and sf, -40 C, 3.135 V). That run's rail check watches only the signal copy, so a runaway of a ramp copy there would go unseen.
     - normal
     - Before the triangle run the tran deck sets both ramp sources to constants at their starting rails (``alter @vup[pwl]``, ``alter @vdown[pwl]``). The review found the figures within 0.09 mV of the deck without it at four conditions.
     - A run of the tran deck on the SKY130 extraction at ff, 125 C, 3.465 V with two added measures gave the largest v(inup) of the triangle run as 0 V and the smallest v(indown) as 3.465 V. No test holds it.
   * - W5
     - The same review: the window's edges are fixed voltages set for the 3.3 V limits. On a 1.8 V variant the upward ramp would drive the input to 2.55 V, above its rail.
     - minor
     - Open, for the 1.8 V variant (paver:variant:schmitt_1v8), whose limits will need windows of their own.
     - Not covered.
   * - T1
     - The third review: the 0.5 V runaway bound of DR13 takes the 1 ns edge's coupling into m for a failed step. m rose 0.467 V over VDD with one INV2 unit and 0.482 V with two on the SKY130 schematic, and 0.528 V at a crossing, while the runaways seen were tens of volts or more.
     - serious
     - A runaway is a node more than 1 V past a rail in both transient decks, and the tran deck prints m_overshoot_v. The plan and S2 were corrected with it. The SG13G2 process specification rates the HV devices for VGS up to 3.3 V only at gate lengths of at least 0.6 um (nfet) and 0.5 um (pfet), which INV2's 0.45 and 0.4 um devices are not, and INV2's gate also sees VDD plus m's overshoot at each edge, 3.77 V at ff, 125 C, 3.465 V.
     - As S2.
   * - T2
     - The third review: a 40-sample 3-sigma row rests on its draw. The own row width_low_3sigma on the first-cut SKY130 cell at ff, 125 C, 3.135 V read 0.7198 V with signoff's seeds 1 to 40, 0.7099 V with seeds 9401 to 9440 and 0.7121 V from 200 samples, so its true margin was about 12 mV, not 20 mV.
     - normal
     - The sizing tool predicts each 3-sigma figure from the mismatch of INV1 and of R1/R2 and takes the narrowest resistor unit whose mean less 3 sigma keeps 20 mV to each binding limit (DR2). The 40-sample rows check the prediction.
     - In ``signoff run`` on the tree of commit 5e5eb98 width_low_3sigma read 0.72481 V on SKY130 and 0.72439 V on IHP, against the tool's 27.1 and 22.8 mV past the limit. A draw of 200 samples with fresh seeds at each binding condition was not run in this change.
   * - SZ1
     - The review of the sizing tool (issue 5), by one reviewer who had the requirements, the plan and the change: the sizing in ``make check`` and the three table widths cost about 5 minutes on two cores that no line of the CI budget holds (95 s for IHP and 82 s for SKY130 with two workers, about 6 CPU minutes for the 180 tables).
     - serious
     - The final delays run at the ss corner's nine conditions instead of all 45, and .ci/run prints the sizing's time as a stage of its own. The resistor ratio's 100 samples stay, since they take about 20 s of CPU a kit.
     - The stage times of the clean-clone CI run (DR3).
   * - SZ2
     - The same review: the delay step took the INV1 of the margin search alone, and fell back to the fastest without a word, even past the 10 ns limit.
     - normal
     - INV1 at one and two times its units is tried with each INV2 that keeps the width goal, a cell over the delay limit of the limits file stops the sizing, and a missed 7 ns goal is written in the report's steps.
     - The steps of doc/sizing_ihp.md and doc/sizing_sky130.md. No test plants a cell that misses the delay limit in the search itself.
   * - SZ3
     - The same review: ``size`` wrote the netlist without checking the final design against the limits.
     - normal
     - The final trip points, delays and VH 3 sigma are held to the limits file, and a cell past one is an error that writes no netlist.
     - tests/test_schmitt.py::test_sized_cell_past_a_limit_fails, with delays of 9.999 and 10.001 ns and a VH 3 sigma of 59.9 and 60.1 mV in each combination.
   * - SZ4
     - The same review: a device table was chosen by exact width, so an INV1 nfet of 1.0000001 um fell back to the 2 um table and moved VH by 20 mV on SKY130.
     - normal
     - Widths match a table within 1e-6 um, and an INV1 width without a table of its own is an error. Only INV2 is scaled from the 2 um table.
     - tests/test_schmitt.py::test_inv1_width_without_a_table_fails, with 1.2 um and 1.0000001 um.
   * - SZ5
     - The same review: one pfet unit of INV1 moves the smallest VH and VL margin by about 60 mV on SKY130 (2.5, 38.2 and -23.9 mV for 4, 5 and 6 units), more than the margin itself, so no finer trim is left if the layout moves the centre.
     - minor
     - Open. A finer pfet trim unit or more nfet units would give finer steps, and the trimmed hysteresis option (paver:option:trimmed_hysteresis) is still to be designed.
     - Not covered.
   * - SZ6
     - The same review: ``predict --vdd 0`` printed zeros, a negative or NaN supply, ``--workers 0`` and a missing tables folder in the predict bench gave tracebacks.
     - minor
     - A supply outside 1 to 3.5 V (the tables' span) and fewer than one worker are errors, and the predict bench reports a table or unit error as a failed bench.
     - tests/test_schmitt.py::test_supply_outside_the_tables_fails (0, 0.999, 3.501 V and NaN) and test_no_workers_fails.
   * - SZ7
     - The same review: the report held the delay to 10 ns and the VH 3 sigma to 60 mV as written constants, so a limits file given with ``--limits`` changed only the trip-point rows.
     - minor
     - Both limits are read from the limits file (the delay rows and three times the vh_spread sigma).
     - tests/test_schmitt.py::test_limits_without_a_delay_row_fail and test_sized_cell_past_a_limit_fails.
   * - SZ8
     - The same review: a sizing worker holds about 0.7 GB, since every table is loaded in double precision with all five quantities, and only ID is used.
     - minor
     - Open. With two workers in CI that is about 1.4 GB of the 24 GB.
     - Not covered.
   * - SZ9
     - The same review: the resistor curves were stored under the tables folder by width, length, corner and temperature only, so other models or voltages would have read a stale curve, and the cell rule of the Makefile named too few sources.
     - minor
     - Each stored curve is named by a hash of its deck with the model cards, ``make tables`` removes the stored curves, and the cell rule names every source that the sizing reads.
     - tests/test_schmitt.py::test_garbled_resistor_curve_fails. No test changes the models.
   * - ST1
     - Building the study on the extracted netlists: Magic joins the pieces of IHP's nets differently from run to run. 31 runs of ``signoff extract`` on the layout of commit c7ea643 gave 9 different netlists, and on the 10 kHz triangle at ff, 125 C, 3.135 V their VL spread over 71 uV, so a study report that holds the extracted triangle could not be rebuilt equal, and every IHP sign-off simulated a different netlist.
     - serious
     - ``make extracted`` runs ``signoff extract`` with address randomisation off, a fixed environment and a working folder whose name has a fixed length. IHP sign-off simulates that netlist (``extracted`` in signoff/schmitt_ihp.toml), and the three faults that change the layout for a row of the specification rebuild it in their copy. The study reads the same netlist (doc/notes.md, section Extraction).
     - The same netlist from three project roots, with added environment variables, on one and eight cores and in four folders of that name length. signoff's rebuilt check of doc/study_ihp.md in every CI run.
   * - ST2
     - The CI run of commit c7ea643 failed the IHP sign-off: the hyst run at tt, 27 C, 3.3 V, sample 25 stopped with "Timestep too small" at 153.318 us, because a Newton iterate of an OSDI device turned NaN and every shorter retry started from it. signoff voids such a run even when the deck reruns it.
     - serious
     - With ST1 every IHP sign-off repeats the same runs. No ngspice option tried lowered the rate of about one run in a thousand (doc/notes.md, section IHP transients that stop), so the sign-off decks are unchanged. The study reruns a triangle that stops or leaves the rails with trtol = 1 and then backward Euler, and lists each rerun.
     - ``signoff run signoff/schmitt_ihp.toml`` on the fixed netlist in every CI run. tests/test_hysteresis.py::test_triangle_runs_again_after_a_time_step_too_small, test_reruns_fail_when_every_attempt_fails and test_reruns_take_no_other_error. A CI machine whose extraction differed from this one's would meet the rate again, and no test detects that.
   * - ST3
     - On the SKY130 extracted netlist the downward fine .dc sweep of the study at tt, 27 C, 3.3 V, sample 39 found a solution with node a at -432 V (DR13's spurious solution), and the study stopped. At tt, 125 C, 3.465 V, sample 40, a Newton iterate of the downward sweep overflowed the behavioural body of a res_xhigh_po unit (1.03e196 V), ngspice logged the error, and the study stopped again.
     - normal
     - A .dc sweep that finds a node 50 mV past a rail, or whose iterate overflows a model expression, runs again with rshunt = 1e12 and then with KLU, which change Newton's path at the switching point, and the report lists each rerun. Both samples passed in their second attempt, sample 39 with VL = 1.2445 V.
     - tests/test_hysteresis.py::test_dc_runs_again_after_a_solution_past_a_rail, test_reruns_fail_when_every_attempt_fails, test_reruns_take_no_other_error and test_study_fails_a_node_past_the_rails.
   * - SR1
     - The review of the study change: nothing tied the fixed IHP netlist to the GDS that signoff checks. After a layout-only change, such as a re-route that doubles node m's load, signoff would accept the old netlist, which still matches the schematic, and sign off the old delay.
     - serious
     - ``make extracted`` writes the layout's SHA-256 beside the netlist, and ``make signoff`` and ``make check`` depend on it. paver.hysteresis.stale_extraction names a netlist extracted from another GDS, and pytest runs it on both kits before sign-off.
     - tests/test_hysteresis.py::test_extracted_netlist_follows_the_layout, test_stale_extraction_is_named (missing, garbled and other records) and test_fresh_extraction_record_passes. The IHP fault layout_without_extraction removes the tie rows without extracting again and must fail ``make test-extracted``.
   * - SR2
     - The same review: a fault copy that kept the clean netlist could count a spec fault as caught without simulating the faulted circuit.
     - normal
     - The three spec faults build with ``make layout extracted``, so the copy's GDS is newer than its netlist and make extracts it again. In ``signoff run`` of the working tree that became commit 7c4c31a, the copy of r2_to_intermediate printed a width of 1.4e-05 to 0.000356 V at all 45 conditions, a measured figure of the faulted cell.
     - signoff's faults check in every CI run.
   * - SR3
     - The same review: the repeatable extraction was tried only on this machine. Under a seccomp profile that refuses ``setarch -R``, or with another HOME or PDK_ROOT, CI could fail or sign off a netlist that was never run here.
     - serious
     - A failing setarch stops ``make extracted``, with no fallback. ``env -i`` sets HOME to /nonexistent and passes only PATH and PDK_ROOT, so CI's own HOME does not enter. The study report names the first 16 hex digits of the netlist's SHA-256, so an extraction that differs in CI fails signoff's rebuilt check at that line.
     - signoff's rebuilt check of doc/study_ihp.md in every CI run. The recipe was not tried under a seccomp profile or with another PDK_ROOT.
   * - SR4
     - The same review: fixing the netlist makes a void stick. At one run in a thousand and about 500 IHP transient runs a sign-off, about 39% of layout revisions would get a netlist on which some run stops every time.
     - serious
     - Open. The device and bias that turn Newton's iterate NaN were not found. With the fixed netlist a revision that meets the fault fails on this machine exactly as in CI, so it is seen before a push.
     - Not covered (ST2).
   * - SR5
     - The same review: at the plan's 7 s a sky130 run, the full study in CI takes about 42 minutes on two cores and breaks the 60-minute budget, so it belongs outside CI as DR3 had it.
     - serious
     - The study stays in CI, since signoff's rebuilt check needs its report, at the measured time: ``make studies`` ran its 1240 runs of both kits in 3.5 minutes on eight cores (26 CPU minutes, 1.3 s a run), since a plain sky130 deck here takes far less than the plan's 7 s. In the clean-clone run at commit bb65a20 on two cores the study took 800 s and the whole run 2314 s (doc/notes.md, section CI run time).
     - Each CI run's stage times.
   * - SR6
     - The same review: the mismatch set dropped tt at -40 and 125 C at the supply extremes, which the plan asks for, and spent 120 samples at supplies where no limit binds.
     - normal
     - The study runs 40 samples at tt at -40, 27 and 125 C at 3.135 and 3.465 V, at tt, 27 C, 3.3 V, and at each condition where a limit binds, at its own supply. The tool's predicted 3 sigma is not printed beside them.
     - tests/test_hysteresis.py::test_supply_conditions_take_tt_at_the_extremes_and_each_binding_condition_once.
   * - SR7
     - The same review: the agreement of the study with signoff's ramp was cut back to tt.
     - minor
     - Not a fault of the change. test_ramp_agrees_with_dc still holds the schematic at tt on both kits and at four SKY130 corners (DR1, DR6), and the extracted netlist is added at tt.
     - tests/test_hysteresis.py::test_ramp_agrees_with_dc and test_extracted_dc_agrees_with_signoffs_ramp.
   * - SR8
     - The same review: the study reruns a transient that signoff would void, so on IHP it reports a pass where a sign-off run fails.
     - normal
     - The report lists every rerun. The study's triangle deck differs from the sign-off decks, so its rerun does not predict a void in them, and the sign-off itself runs every deck on the same netlist (ST1).
     - The rerun lines of doc/study_ihp.md and doc/study_sky130.md.
   * - SR9
     - The same review: wrdata writes a time column before each vector unless told otherwise, and no action was given for a refused triangle.
     - minor
     - The triangle sets wr_singlescale and wr_vecnames, the reader refuses any header but time and the named vectors, and a refused triangle stops the study with its reason.
     - tests/test_hysteresis.py::test_waveform_refuses_a_missing_or_garbled_file, test_crossings_refuse_an_inverted_output and test_crossings_refuse_a_glitch.
   * - SR10
     - The same review: a crossing whose run voids drops out of the worst figure of its row, and the crossings are not rerun after a layout change.
     - minor
     - The report fails unless every row has a figure at each of the 60 conditions. IHP's typical resistor corner is written as no key. The report names the commit of its run, and no rule reruns it.
     - tests/test_crossings.py::test_report_refuses_a_crossing_without_its_figures.
   * - SR11
     - The same review: both kits could share one temporary extraction folder under ``make -j2``.
     - minor
     - Not a fault of the change. The folder is /tmp/paver-extract- with eight hex digits of the project folder's hash and then the kit's name, and it is removed before each copy.
     - The Makefile rule build/extracted/%/schmitt.spice.
   * - V1
     - The SKY130 xschem testbench found VH and VL with .dc sweeps, which under the kit's own ``ngbehavior=hsa`` lose their branch: the old testbench read VH and VL swapped there, with no hysteresis.
     - serious
     - Both testbenches read the trip points from the ramp pair of benches/hyst.sp, with the rail check and three attempts, and ``.option wnflag=1`` on SKY130.
     - tests/test_symbol.py runs each kit's testbench in plain mode and under ``ngbehavior=hsa`` and holds VH and VL to the stored sign-off figures within 10 mV and the width to at least 0.70 V. In the run of this change both modes printed the same figures, within 1 mV of sign-off.
   * - V2
     - The largest source resistance was nominal and for the width alone, so at the figure about half the parts would leave the width's limit, and VH and VL were not looked at.
     - serious
     - The search holds VH, VL and the width at every condition inside their limits narrowed by three standard deviations of the 40 mismatch samples at tt, 27 C, 3.3 V, and the datasheet gives the shift of VH, VL and width per kOhm. The figure fell from 2.0 to 1.7 kOhm on IHP and from 2.1 to 1.9 kOhm on SKY130. The sigma of tt, 27 C stands for every condition, which the study's mismatch at the supply extremes supports but does not prove.
     - tests/test_characterise.py: the narrowed bounds and the row that binds first on given numbers, the bisection against the next 20 Ohm and the first-order estimate within 15%, and the shifts per kOhm against VH/(R1 + R2) and VDD/R2 within 10%.
   * - V3
     - ngspice drops the temperature coefficient of SKY130's res_xhigh_po, so the SKY130 figures that rest on the absolute resistance (input current, source resistance, near-rail supply current, node a's RC delay) are those of 27 C at every temperature.
     - normal
     - Not fixed. doc/notes.md (section Views) states which figures are affected. Scaling each unit by the model file's factor at each temperature is left open.
     - Open.
   * - V4
     - The model's output is an ideal source, so its delay does not follow the load and it draws no supply current.
     - serious
     - The output is pulled to vdd and vss through resistances fitted to the extracted netlist's delay into 100 fF and 1 pF, so the delay follows the load and the output's current comes from the supplies. The crowbar current of INV1 during a switch is not modelled.
     - ``make test-model`` at 1 pF and with the input 0.4 V below vdd (the supply current within 10%), on both kits; tests/test_model.py holds the fit of the output resistance to a hand calculation.
   * - V5
     - At 0 Ohm the comparison agrees by construction, the planted fault is a gross one, the supply scaling of the thresholds was never compared, and a lag could come out at or below zero.
     - normal
     - The card refuses a lag at or below zero. compare also runs at 3.135 and 3.465 V. Two finer slips are planted in tests: swapped thresholds, caught on both kits, and lags written as time constants, caught on SKY130 and not on IHP (0.992 ns against 1 ns), a listed miss. The capacitance and lags stay fitted to the pre-layout schematic, so the 10 kOhm rows test something the fit did not see.
     - tests/test_model.py; ``make test-model`` and the fault model_threshold_wrong on both kits.
   * - V6
     - The static supply current was read with the input exactly at a rail, where it is smallest, while with out high and the input below vdd the input network draws from vdd.
     - normal
     - The datasheet adds the supply current with the input 0.4 V inside a rail on its own branch (6.68 uA on IHP, 4.70 uA on SKY130) and states that it is drawn from vdd. The sharp peak at each trip is not given, because a sweep reads it higher as the step shrinks.
     - tests/test_characterise.py::test_near_rail_current_by_hand and test_supply_currents_against_operating_points.
   * - V7
     - The input current lost its direction, and a pad that drives the input while vdd is off back-feeds vdd through R1, R2 and INV2's pfet.
     - normal
     - The datasheet gives the current into ``in`` before the rising trip and out of it before the falling trip, and says that the input is R1 and R2 in series to out. The unpowered case is not characterised and is left open.
     - tests/test_characterise.py::test_input_current_by_hand, each way. The unpowered case is open.
   * - V8
     - The LEF's OBS copies each metal shape, so a router may place a wire at the minimum space beside wide internal metal or over node a, a pin may be reached only through OBS above it, and SIZE is the bounding box with no boundary.
     - normal
     - Every metal layer that the cell uses is obstructed over the whole cell, with a cut-out round each pin on its layer (0.24 um on IHP, 0.30 um on SKY130) and an opening for a via over each pin on the layer above. A routed test cell through the kit's DRC is left open, and SIZE stays the bounding box.
     - tests/test_lef.py: metal under a PIN or OBS, the cut-outs and openings on both layouts, the OBS area of a drawn 10 by 10 um cell against a hand calculation, and signoff's lef check on both kits.
   * - V9
     - The plot of VH and VL against temperature showed 3.3 V only, while the rows bind at the supply extremes, and nothing held the plotted points to the table.
     - normal
     - The plot shows every supply, one line style each, with the limits drawn, and the datasheet points to the study for the mismatch at the supply extremes.
     - tests/test_datasheet.py holds every plotted point to values.csv.
   * - V10
     - The datasheet and the model card come from a stored run and would stay green after a change of the design, and a byte comparison of SVGs is fragile.
     - serious
     - doc/runs/schmitt_KIT/inputs.sha256 records the cell netlist and the extracted netlist of the stored run, and the datasheet and the card refuse to be written when either differs. matplotlib is pinned in .ci/run, and the SVGs are written with a fixed hash salt and no date. The characterisation runs in CI (524 CPU seconds for both kits in the run of this change).
     - tests/test_datasheet.py and tests/test_model.py with a changed, garbled or missing record; signoff's rebuilt check of the datasheets.
   * - OR1
     - A pfet pair on SKY130 cannot take the gain-4 stage's input at -40 C (1.73 V at sf against 1.93 V at 3.135 V), and the THD of a trial op-amp with such a pair fell to -53.8 dB.
     - serious
     - The sizing tool (paver.miller) checks the input range of 1.251 to 1.926 V, the gain-4 stage's input at 0.3 and 3.0 V out at 3.135 V, at every corner and temperature before it sizes anything, with the pair at its tt density scaled over the bias range (0.45 to 3.3 times). On IHP the pfet pair reaches 2.033 V at worst (ss, -40 C) and down to 0.279 V, so IHP keeps a pfet pair (doc/sizing_miller_ihp.md). SKY130 is issue 21.
     - tests/test_miller.py: the range check just past each end on each side and for each pair type, the pair type chosen in both orders with the other one short at one condition, and the reach of sg13_hv_pmos at ss, -40 C against Vdd less the tail's 0.2 V less its own source-gate voltage.
   * - OR2
     - A constant-gm reference runs from about 0.5 to 3.3 times its tt current over the 45 conditions, so a bias check at 30% of the tt value fails a healthy cell.
     - serious
     - The tool solves the reference at each condition from the tables (a pfet core with its wide device in its own well, K = 4, on an rhigh resistor) and sizes every row over that range: its core current runs from 0.44 to 3.31 times the tt value. The project row bias_check holds the supply current of the amp bench's follower within 30% of the tool's prediction at the same condition, and supply_floor holds it above 50 uA, at all 45 conditions.
     - signoff rows bias_check and supply_floor of signoff/miller_ihp.toml: the supply current was within -0.77% to -0.13% of the prediction and at least 115.8 uA (ss, -40 C, 3.135 V) on the schematic in the run of this change. tests/test_miller.py holds the predicted core current to the square-law formula within 25% at tt.
   * - OR3
     - The reference without its start-up device started from an .op without nodesets and from a slow supply ramp, so neither proves the start-up.
     - serious
     - benches/startup.sp holds core_p at vdd and bias_n at 0 V through switches that open at 1 us, and prints the supply current 10 us after the release. The row startup holds it above 50 uA at all 45 conditions. The start-up device's own current, its pull-up string, is 2.4 uA at most as the tool predicts it.
     - The fault startup_deleted (the start-up switch deleted) through ``make test-startup``: 45 conditions, 0.046 uA at most against the floor. tests/test_amp.py::test_startup_bench_catches_the_deleted_startup_switch at tt.
   * - OW1
     - A bench that reads device vectors stops working on the extracted cell, and a start-up bench that holds unlabelled nets passes with its start-up device deleted.
     - serious
     - The amp bench reads its figures from its own sources and the cell's ports; the supply current comes from the follower's own supply source. The start-up bench holds only core_p and bias_n and reads its own supply source. The layout must label both nets in the top cell (issue 22). No bench reads an @ vector.
     - tests/test_miller.py::test_benches_read_no_device_vector finds no device vector in either deck and no inner net but core_p and bias_n. The labels and the test of the held nets in the extracted netlist come with the layout (issue 22).
   * - OW2
     - While the cell has no layout, signoff fails every row for the missing layout, so a spec fault on the start-up row is caught with or without its patch.
     - serious
     - The start-up fault is a command fault, ``make test-startup``, which runs the start-up bench on the patched schematic through ``signoff sim --schematic`` at all 45 conditions and fails where the floor is missed. startup_ua exists whether or not the reference starts.
     - signoff's faults check of signoff/miller_ihp.toml. The layout issues turn it into a spec fault on the extracted cell.
   * - OW3
     - ngspice drops res_xhigh_po's temperature coefficient, so a reference on it simulates flat over temperature.
     - serious
     - The op-amp's bias and nulling resistors are rhigh on IHP, and `make tables` stores their sheet and head resistance at every corner and temperature, which the tool reads.
     - tests/test_miller.py::test_op_amp_resistors_follow_the_model_temperature_coefficient holds R(125)/R(-40) of each op-amp resistor unit to the model card's tc1 and tc2 within 1% (0.683). SKY130's res_high_po is issue 21.
   * - OW4
     - With Cc cut, a wrapped phase reads an unstable loop as a pass.
     - serious
     - pm_deg is 180 degrees plus the continuous phase of the probe's loop gain at the crossing, relative to its phase at 1 Hz, over a sweep to 1 GHz, and a loop still above unity at 1 GHz fails the run. The crossing is read straight in log magnitude over log frequency between the sweep's points.
     - tests/test_miller.py: with a tenth of Cc's area at tt the bench reads 18.5 degrees, and on the healthy cell the probe agrees with an open-loop .ac through 1 MH and 1 F within 0.1 degree and 0.2% of UGB. tests/test_amp.py: a stand-in past -180 degrees reads -23.0 degrees, within 0.3 degree of the hand figure.
   * - OW5
     - signoff fails a negative figure held by a lone maximum, so a met THD row would read unmet.
     - serious
     - thd_db and idd_error_pct are in the amp bench's as_printed. signoff 1.6c applies its sign check only where the limit is positive, so a THD of -80 dB meets the row without as_printed too.
     - tests/test_amp.py::test_signoff_holds_thd_to_its_row: through ``signoff sim`` a stand-in of -40 dB misses the thd row and one of -80 dB meets it.
   * - MR1
     - The amp bench took 8 to 9 s a condition on one core, so this one configuration would take about 4 minutes of the 8 that the plan gives four op-amp sign-offs on two cores, and four such sign-offs would push CI past 60 minutes.
     - serious
     - The deck drives one gain-4 copy for the sweep and the sine, reads the loop at 10 points a decade, and the start-up bench steps at 50 ns. The bias checks read a table of predictions that the sizing writes (cells/miller_ihp.predicted.csv) instead of loading the device tables, and scipy loads only where a table is interpolated. ``make check`` runs pytest on one core beside the sign-offs. The share of 2 minutes a configuration is not met: the run time of this configuration is in doc/notes.md, section CI run time.
     - doc/notes.md, section CI run time: 297 s for miller_ihp on two cores in the clean-clone run at commit 836f11c, over the share, which stays open.
   * - MR2
     - The six locked rows would fail for the missing layout and are not in signoff/pending.
     - normal
     - Not taken. The six locked rows are stretch rows, which signoff prints as met on the schematic and which gate nothing, and signoff asks that a pending row under which nothing fails be removed. The four project rows, which do fail for the missing layout, are listed.
     - ``signoff run signoff/miller_ihp.toml``: the spec check fails only startup, startup_check, supply_floor and bias_check, each listed.
   * - MR3
     - startup_ua held to a fixed floor of 50 uA would pass a reference that starts into a wrong state at a third of its current.
     - serious
     - The start-up bench's post script sets startup_ua against the tool's prediction at the same condition, and the row startup_check holds it within 30%. A reading at 11 us alone does not show ringing, and no settling window is read, which stays open.
     - signoff row startup_check: -0.99% to +0.25% on the schematic in the run of this change.
   * - MR4
     - The model reads the UGB 4 to 6% and the phase margin 6 to 8 degrees above ngspice, more than the sizing's margins of 10% and 5 degrees.
     - normal
     - The sizing now aims 15% above the UGB limit and 10 degrees above the phase margin limit. The comparison with an open-loop .ac also runs where the sign-off found the least UGB, phase margin and gain. Adding the load's gate-line coupling and the pair's drain capacitance at the mirror node moved the predicted phase by less than 2 degrees and chose a larger pair whose simulated margin fell, so neither was kept.
     - tests/test_miller.py::test_prediction_against_an_open_loop_ac at four conditions; at ff, -40 C, 3.135 V the phase margin is read 8.1 degrees high against a tolerance of 8, a listed miss.
   * - MR5
     - With the phase taken relative to 1 Hz, an op-amp with its inputs swapped could read a normal gain and margin if ngspice found the balance point of the positive-feedback follower.
     - normal
     - The deck fails a run whose loop gain at 1 Hz is not positive and real, that is not negative feedback.
     - tests/test_amp.py::test_swapped_inputs_void_the_run on a stand-in with its inputs swapped, which latches at a clip level and fails the run.
   * - MR6
     - The start-up command fault would count as caught on any exit status.
     - normal
     - Not taken. signoff runs a command fault on a clean copy first, which must pass, and requires the text "row startup, missed on the schematic" from the patched copy.
     - signoff's faults check, whose clean copy passed and whose patched copy printed the text in the run of this change.
   * - MR7
     - A loop that crosses unity more than once would be judged at its first crossing only.
     - normal
     - pm_deg is the least margin over every downward crossing of unity between 1 Hz and 1 GHz, and ugb_mhz the first crossing. A loop that never crosses, or is still above unity at 1 GHz, fails the run with an Error, which fails the sign-off. No stand-in with a second crossing was built, which stays open.
     - tests/test_amp.py for one crossing, a negative margin and a loop above unity at 1 GHz.
   * - MR8
     - The prediction table, the review rows and the closing figures were not shown.
     - normal
     - README, section Miller op-amp, and the rows OR1 to OW5 above.
     - README and this table.
   * - MR9
     - The pair's well at the tail and the core's wells at core_s add well capacitance on extraction that the schematic and the prediction do not hold.
     - normal
     - Left to the layout issues, which must draw the pair in one well at the tail and the wide core units in one at core_s, label core_p and bias_n, and compare the extracted cell with the prediction.
     - Issue 22.
   * - MR10
     - The sizing code serves both kits in name only while the netlist and the figures exist for a pfet pair alone, and the kit's capacitances were typed in.
     - normal
     - The sizing code reads only the kit's tables and description, but an nfet pair raises "not written yet", which issue 21 must add. A test now measures the junction and overlap capacitances in an ac run and holds the kit's values to them within 5%.
     - tests/test_miller.py::test_kit_capacitances_against_an_ac_run. The nfet pair stays open for issue 21.
