Design review findings
======================

A review of the plan before any design work found ten faults (R1 to R10), and a second reading of the plan and the specification raised five more cases. A review of lsup_x1 once drawn found three faults in the cell itself (L1 to L3), and a review of the contention study found two in the study (S1 and S2). A review of the characterised lsup_x1 at commit cac8a5b found the Liberty fast with a real driver, a heavy input pin and power that could not be split by rail (R11a, R11b and R12). A reading of the kit's SG13G2 Process Specification against our device limits, and faults planted at review in copies of the project, found four more (R13 to R16). A block with the three landed cells, taken through a full flow of the ihp-sg13g2 platform, found that the platform's power grid could short VDD to VDDH through any of them (R17 to R19). A review of CI's time with three of the ten cells built found that the library and the block could not end within CI's 60 minutes on two cores (R20 to R22). This note keeps one row for each finding: the case that fails, how bad it is, the fix, and the test or run that covers it. Where that test or run does not exist yet, the row says so, and the missing part stands in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A VDDH pin on Metal3 above the VDD rail would meet the Metal3 pads of the platform's VDD via stacks, so pdngen would short VDD to VDDH or drop the VDD stacks.
     - high
     - VDDH is two Metal3 bars at y = 2.94 and 4.62 um, clear of the stack pads. Drawn in layout/template.tcl and used by lsup_x1.
     - Partly covered. The rail band rows hold the bars, with every other Metal2 to Metal5 shape, clear of the pads that the platform's stacks put on each rail (R17). The rest of the cover is the demo block (pdngen with no PDN-0195 warning, check_power_grid on all three nets, and signoff's routed check), which stands in signoff/pending until it is built.
   * - R2
     - In lsup_en_x1 the clamp fights a live pull-down whenever EN is low with VDD up and A high.
     - high
     - EN-gated hv NMOS footers in both legs.
     - The row lsup_en_x1_quiescent_enable_low reads the VDD and VDDH currents of the extracted cell with VDD up and EN falling after Y has risen, with A held high and low, at every corner and at -40, 25 and 125 °C with VDDH at 3.0 and 3.6 V. It reads at most 0.0066 uA against the 1 uA limit at tt and ss. A second simulation, an operating point with EN low, gives the same currents within 1 nA and the same Y within 1 mV (tests/unit/bench_enable_comparisons.test). The contention study was run again for the stacked legs (Contention and standby study for lsup_x1, section Stacked legs of lsup_en_x1).
   * - R3
     - Standby leakage depends on which state the latch held when VDD fell, and an unseeded operating point gives neither.
     - high
     - Standby is read after a transient power-down from each held state. lsup_x1 now also has keepers, so the low node no longer floats (see case 2 below).
     - The standby bench reads each state of the extracted cell on its own VDDH source, after VDD falls, at tt and sf and 25 °C, and stops unless the latch nodes and the current have settled between 1 ms and 10 ms. Its tests feed the two states in both orders, and a second simulation seeded with ``.nodeset`` from the transient's end state gives the same currents (Characterisation and benches of lsup_x1, section Tests and second simulations). lsup_en_x1 has the same standby rows, and the row lsup_en_x1_standby_enable_low divides its VDDH current with EN low, the greater after A high and after A low, by the lesser of lsup_x1's two held states from the same run. At sf that ratio is 1.77, so the row is not met there.
   * - R4
     - A shared input on ulc_x1 puts up to 3.6 V on thin oxide, whose limit is 1.65 V (SG13G2 Process Specification, sections 2.1 and 2.2), and draws a crowbar current in the VDDH inverter.
     - high
     - A demultiplexer of hv transmission gates in front of the paths, with unselected inputs held at 0.
     - Partly covered. The device-voltage bench reads every device of lsup_x1's extracted netlist in both input states and after a power-down from each, and its rows limit sg13_lv devices to 1.65 V and sg13_hv devices to 3.6 V (finding R13 gives the sections of the SG13G2 Process Specification behind both). ulc_x1 and its modes are still to be built.
   * - R5
     - The demo block fed 1.2 V levels to VDDH inputs and a 3.3 V output into core cells, and neither signoff nor OpenSTA compares levels.
     - high
     - Every input is fed at its own level, only lsdn_x1 enters the core, and our own level-crossing check compares rails.
     - Not covered yet. The block, the check and its planted fault are still to be built.
   * - R6
     - With the cross-coupled PMOS gates swapped both PMOS are diode-connected, Y still swings fully, and the swing row cannot catch it.
     - medium to high
     - A quiescent-current row for every cell, which the swapped copy fails.
     - The layout-only swap is a planted fault (tests/faults/lsup_x1_pmos_gates_swapped_layout.patch) that signoff's lvs catches. The schematic-and-layout swap (tests/faults/lsup_x1_pmos_gates_swapped_both.patch) passes lvs and fails the quiescent row in signoff's faults check. By hand on a scratch netlist that copy draws 29 to 79 uA with A held, against at most 0.0062 uA for the cell.
   * - R7
     - An operating-point clamp bench passes with the clamp removed, and a floating clamp gate crashes ngspice.
     - medium
     - The fault removes the clamp device, and the clamp row reads Y 1 us after VDD falls from Y high.
     - The row lsup_en_x1_clamp reads Y of the extracted cell 1 us after VDD falls, having started from Y high with EN and VDD up and then lowered EN, at every corner and at -40, 25 and 125 °C with VDDH at 3.0 and 3.6 V. Its post script refuses a run whose Y was not high before EN fell. The cell reads at most 4.6e-8 of VDDH at tt and ss. A copy with tests/faults/lsup_en_x1_clamp_floating.patch applied reads 1.00 of VDDH at every point at tt, ss, sf and fs, and the same miss comes from the unit test that removes the clamp from the extracted netlist (tests/unit/bench_enable_comparisons.test). The patch is a [[fault]] of signoff/crossing.toml that must fail the clamp row, and it did in the sign-off run of ``make check`` at commit 919f334.
   * - R8
     - Characterisation and sign-off overran the 60-minute CI budget on 2 cores.
     - high
     - 2 by 2 constraint tables, warm-started searches, runs stopped once resolved, mismatch only in separate nominal rows.
     - The CI budget note keeps each step's measured time, with the characteriser's run count and seconds per run. Constraint tables and the sequential part of the characteriser are still to be built.
   * - R9
     - A 2 ps bisection cannot pass signoff's 30% disturbance test for constraints under 7 ps.
     - medium
     - Searches stop at the smaller of 2 ps and 10% of the value, not below 0.2 ps.
     - Not covered yet. The sequential characteriser and its test with a true threshold of 2.3 ps are still to be built.
   * - R10
     - rstsync_lsup_x1 keeps reading RST_B as high after VDD falls.
     - medium
     - The cell's core gets a defined core-off state that asserts RST_SYNC_B.
     - Not covered yet. The cell and its core-off bench are still to be built (see case 1 below).

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Result
     - Fix
     - Covered by
   * - 1
     - No row checked that rstsync_lsup_x1 asserts reset with VDD off. A plain lsup core holds its state, so RST_SYNC_B would stay high.
     - held for the plan
     - The specification now has a core-off reset row for rstsync_lsup_x1 at every corner and temperature.
     - Not covered yet. The standby probe of lsup_x1 shows the premise, with Y held at VDDH for 10 ms after VDD falls from A high. The cell and its row are pending.
   * - 2
     - With VDD off and A high, nothing drives N1, which floats up and opens the output NMOS, and an early reading would hide it.
     - held for the plan
     - Weak cross-coupled hv NMOS keepers in lsup_x1 hold the low node at VSS. The standby row reads only after the nodes have settled.
     - The standby probe of the Contention and standby study for lsup_x1 shows N1 settling at 0.80 V and 8.2 uA at sf and 25 °C without keepers, and at 0.000 V with them. The specification's standby row therefore also reads sf at 25 °C. The standby bench on the extracted cell reads 0.81 pA with A high and 1.06 pA with A low, the worst of tt and sf.
   * - 3
     - A VDD stripe's via stack has Metal2 and Metal3 pads over the VDD rail, and a crossing cell has Metal2 there. A cell under a stripe shorts VDD to a signal or to VDDH.
     - replaced by R17
     - First, crossing cells were to stay out from under VDD stripes. The review of three cells in a real block (R17) replaced that rule. The cells now keep Metal2 and above clear of every rail, so they may sit anywhere.
     - The rail band rows of every cell (R17). The demo block, with one instance of each row cell under a VDD stripe, is pending.
   * - 4
     - Changing ulc_x1 from pass to down mode passes through the up code or leaves a 3.3 V load on the down path's lv output inverter, above the 1.65 V that the SG13G2 Process Specification (sections 2.1 and 2.2) allows on thin oxide.
     - not built yet
     - The up path's input inverter and the down path's output inverter are to be sg13_hv devices, and the device-voltage row covers every mode change with S0 first and with S1 first.
     - Not covered yet. ulc_x1 and its device-voltage row are pending.
   * - 5
     - The contention row never ran at sf, the corner with slow NMOS and fast PMOS.
     - held for the plan
     - The contention, swing, quiescent and input-threshold rows also run at sf and fs with VDD at 1.08 V.
     - The contention study runs tt, ss, sf, fs and ff at -40 and 125 °C. For the drawn sizes sf at -40 °C needs 0.86 V and ss at -40 °C 0.87 V, at schematic level and on the extracted cell alike, so the worst point is ss and cold, not sf. The sign-off run's contention row reads 0.87 V at ss and -40 °C and 0.86 V at sf and -40 °C, and the swing and quiescent rows run at sf and fs too.

Findings of the review of lsup_x1
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The level-up core was drawn inside layout/lsup_x1.tcl with rule values repeated as bare numbers, so every later cell with a level-up core would have copied it.
     - medium
     - One core procedure, lsup::core in layout/lsup_core.tcl, driven by a size table, with the output inverter in lsup::output for the cells that have it. Rule values are named once in layout/template.tcl and layout/devices.tcl with their rule names, and the core places devices by the columns and gates that device::mos returns. layout/lsup_x1.tcl is a short script.
     - signoff's drc, lvs, lef, abutment and rebuilt checks on the cell drawn through the core, and the layout unit tests for a cell one site too narrow, an output NMOS too long for the right margin and a cell with no row in the size table.
   * - L2
     - Extracted, the cell read 0.987 of VDDH 5 ns after A rose at ss, 125 °C, into 90 fF, which misses the swing row, and its fall delay grew by 0.3 ns with the wiring on N1.
     - high
     - The output inverter is doubled and split over both halves of the cell, and the loads are 0.6 um long instead of 0.7 um. The core is placed anew, so that N1 carries 4.7 fF of wiring instead of 5.4 fF although it now reaches both output halves. The contention limit and the cell's width are kept.
     - The extracted run of the Contention and standby study for lsup_x1 (section Extracted cell) reads 0.9999 of VDDH at that point and meets the swing limits at every point it reads, with the lowest converting VDD at 0.87 V. Its driver has unit tests. The swing bench of the sign-off run reads 0.99995 of VDDH at that point.
   * - L3
     - The LEF put each pin net's whole geometry into its PIN, including GatPoly, a Metal2 strap across the cell for A and the Metal2 join of VDDH over the VDD rail, so a router could land anywhere on them.
     - high
     - The abstract is written with Magic's ``lef write -pinonly`` from pin labels that cover Metal1 alone, so A and Y are Metal1 rectangles with a Via1 landing on a 0.48 um track, VDDH is its Metal3 bars, and the rest is OBS.
     - The layout unit tests read the built abstract (pin layers, one shape a pin, a landing on a track, Metal2 and poly only in OBS), and signoff's lef check passes. A one-off OpenROAD probe, not kept, placed two lsup_x1 (R0 and MX) among the platform's tracks and routed A and Y to die pins with no detailed-routing violation. The demo block is the lasting cover.

Findings of the review of the contention study
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The study's cell netlist was a hand copy of the schematic whose default sizes were the first estimate without keepers and whose subcircuit had the cell's own name. A unit test tied only five devices' sizes to the device table, so a copy that drifted from the schematic could go unseen.
     - medium
     - The copy is studies/contention/lsup_study.spice with the subcircuit lsup_study, and its defaults are the drawn sizes. The study's candidate drawn takes the defaults, and the other candidates start from the first estimate named in the candidate list.
     - The study cases of tests/unit/schematic.test resolve the copy's parameters and run every device line (model, terminals, W, L, fingers and multiplier) through the check that holds the schematic's xschem netlist to lsup_x1's device table, both as the study runs the drawn candidate and from the defaults alone. Copies with one width, length, finger count, model, terminal or multiplier changed, a device added or removed, and the ports reordered each fail, and so do a garbled size and a missing netlist.
   * - S2
     - The study drivers wrote under fixed folders in /tmp, so two runs of the same driver deleted each other's decks.
     - low
     - Each run of a driver makes its own folder, build/contention/DRIVER-PID, and its workers run inside it.
     - The case drivers-apart of tests/unit/contention.test starts two runs of hold.tcl at once on a stand-in ngspice and finds two folders, each with its own decks and a full report. It fails when both runs are given the same folder.

Findings of the review of the characterised lsup_x1
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11a
     - With the kit's sg13g2_buf_1 driving A, the rise arc was 1.14 times what OpenSTA computed from the typical Liberty into one buffer input, and 1.20 times at the slew measured on A, while every table point matched its own ramp deck within 1%. A drove MN1's thick-oxide gate, whose speed hangs on the last percent of A's swing.
     - high
     - An lv input stage in the shared core (lsup::stage in layout/lsup_core.tcl). A drives only the input inverter, and the pull-downs take their gates from A_B and from the buffer's A_BUF, whose edges do not depend on the driver.
     - The in-context bench (in_context_lsup_x1) with its rows at tt, least ratio at least 0.95 and greatest at most 1.05. The sign-off run at commit c12aa41 reads 1.0011 and 1.0201. On the cell of commit cac8a5b the same bench reads 1.205 and fails the row. Its lookup is held to a hand figure and to OpenSTA's report_dcalc in bench_in_context.test.
   * - R11b
     - A weighed 17.1 fF, about 7.6 sg13g2_buf_1 inputs, so every driver in a block paid for it.
     - medium
     - The input inverter has the sizes of sg13g2_buf_1's first stage (0.55 and 0.84 um).
     - The typical Liberty at commit c12aa41 gives A 2.47 fF, and signoff's arcs check holds the capacitance to ngspice within its factor. The in-context bench measures the slew on A that a kit buffer gives (15 to 19 ps), which the table's first transition of 10 ps covers.
   * - R12
     - internal_power and leakage_power had no related_pg_pin, so no power tool could tell VDD's share from VDDH's.
     - medium
     - One group per rail for every arc and leakage state, with the load's C·V² off the output rail's rising edge and the input's gate leakage on its related rail.
     - tests/unit/char_rails.test (rails that add up to the lumped figures, a missing, repeated or swapped rail, which fail) and char.test's driver-rails case against hand figures. tests/unit/liberty_tools.test runs OpenSTA and Yosys on the built files and holds OpenSTA's report_power of lsup_x1 between two kit buffers to the per-rail sum. signoff's arcs check compares only the sum over the rails, which the pending row irid:tool:arcs_power_per_rail records.

Findings of the review of device limits and planted faults
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - At VDDH 3.6 V a settled thick-oxide gate between VSS and VDDH sees 3.6 V, above the 3.3 V "(Maximum)" that the SG13G2 Process Specification gives at 27 °C in sections 2.4 HV-NMOS and 2.5 HV-PMOS. The specification cited the process specification's sections 2.1 to 2.5 without saying so.
     - medium
     - The specification (section Device limits) cites sections 2.1 to 2.6 by title and number, states the 0.3 V excess at 3.6 V, and keeps the corner because the kit's IO library is characterised with its 3.3 V supply at 3.6 V in its fast corner. The device-voltage row for sg13_hv devices stays at 3.6 V, and the short-gate row cites the same sections.
     - The device-voltage rows of the sign-off run (lsup_x1_lv_device_voltage, lsup_x1_hv_device_voltage and lsup_x1_short_hv_gate_voltage) with their unit tests in tests/unit/bench_devices.test. The excess itself is a decision of the specification, not a figure that a test can clear.
   * - R14
     - During an edge of A the low latch node of lsup_x1 dips about 0.27 V below VSS, so at VDDH 3.6 V a load PMOS sees up to 3.87 V for a few hundred picoseconds. The SG13G2 Process Specification (sections 2.4 and 2.5) states no allowance for such peaks, and the specification had no figure to set beside it.
     - medium
     - None found. A one-off probe of stronger keepers, latch-node and feed-forward capacitance and a slower turn-off stage reached 3.68 V at best, with the contention row at its limit and capacitors that the layout has no room for (Characterisation and benches of lsup_x1, section Edge peaks). The kit comparison bench prints the latch-node peak of lsup_x1 and of the kit's sg13g2_LevelUp under the same edges, with no limit.
     - Not covered. The rows lsup_x1_kit_latch_peak and lsup_x1_kit_latch_peak_kit read 3.868 and 4.122 V at tt and VDDH 3.6 V, and the pending row irid:review:lsup_x1_edge_peaks keeps the excess open. bench_kit.test holds the peak's arithmetic to latch nodes driven through known extremes, and to unequal readings in both orders.
   * - R15
     - lsup_x1 with the bottom VSS rail's pSD strip and its contacts left out passed signoff. LVS sees one substrate node, and the top rail's tie keeps every diffusion within the 20 um of SG13G2 Layout Rules, LU.b. Only a layout test failed, and only because it counts contacts while checking their positions.
     - high
     - None needed in the cell. A tie check, layout/ties.py, traces each tie by layer and by net and requires one under each VSS rail, one on VDD in the band and one on VDDH in every island.
     - tests/unit/ties.test runs the check on every built cell and on copies of the built lsup_x1 with each tie cut out (each rail in both orders, the band, the island), with a rail's tie moved 0.14 um (passes) and 0.145 um (fails) off its rail, with ties joined to the wrong net, and with missing or garbled input. The planted fault tests/faults/lsup_x1_bottom_rail_tie_left_out.patch leaves out the bottom rail's tie, still passes drc and lvs, and signoff's faults check requires the case built-lsup_x1-bottom-rail to fail on it.
   * - R16
     - The Liberty writer with the rise_transition and fall_transition tables swapped was caught by signoff's arcs check alone. No unit test read the written transition tables.
     - medium
     - None needed in the writer.
     - The case driver-transitions of tests/unit/char.test holds both written tables, at all 25 points, to the stand-in ngspice's 0.2 ns rising and 0.4 ns falling edges. The planted fault tests/faults/liberty_transitions_swapped.patch swaps the tables in the writer, and signoff's faults check requires that case to fail on it.

Findings of the review of three landed cells in a real block
------------------------------------------------------------

A block of the platform's own with lsup_x1, lsup_en_x1 and lsdn_x1 on its ports, at commit cd22d8d, placed and routed clean, but its LVS joined VDD and VDDH.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The platform's PDN drops a via stack from Metal1 to TopMetal1 on every rail wherever a TopMetal1 stripe crosses it, before any cell is placed. In the block, the stack's Metal2 pad on the VDD rail landed on lsup_x1's Metal2 link between its VDDH bars. Every cell had such a link, and every cell took signals across the VDD rail on Metal2, so a cell was shorted or not depending only on where it landed. Route and DRC were clean, because merged metal is legal.
     - high
     - No Metal2 to Metal5 shape of a cell comes within that layer's spacing of a rail's band or of the largest pad the platform's stacks put on that rail. The VDDH bars are not joined by metal, and signals cross the VDD rail on poly bridges where the rail has no tie. The pads are read from the platform's PDN on a trial floorplan (layout/rail_pads.tcl, which writes tests/fixtures/rail_pads.txt). On Metal5 the pad is 0.62 um tall, wider than the rail, and Mn.e's 0.24 um applies beside it.
     - The rail band rows (layout/rail_band.py) on every cell, with the cell as drawn and flipped, and their unit tests in tests/unit/rail_band.test. In the sign-off run of ``make check`` at commit 3499505 the rows read 0.05 um for lsup_x1 and lsup_en_x1 and 0.02 um for lsdn_x1. The planted fault tests/faults/lsup_x1_vddh_bars_linked.patch puts the Metal2 link back, and signoff's faults check requires the rail band row of lsup_x1 to fail on it, which it did in that run. tests/unit/rail_pads.test regenerates the pads from the platform and requires the committed fixture. The block side, one instance of each row cell under a VDD stripe with the block's LVS passing, waits for the demo block in signoff/pending.
   * - R18
     - The plan strapped VDDH only in the double rows that hold a crossing cell, but the PDN is laid at floorplan, before placement, so a crossing cell placed in an unstrapped row had its VDDH open, and the rows hit changed with any change of the netlist.
     - high
     - Both VDDH straps in every double row, on the tracks 2.94 and 4.62 um above its bottom, 2 of its 18 Metal3 tracks.
     - Not covered yet. The demo block, with check_power_grid on VDDH and the strap check of R19, stands in signoff/pending.
   * - R19
     - Both bars tie into one VDDH NWell island, so extraction and LVS join them through the well. A block that straps only one track passes LVS while half of the cell is fed through the well.
     - medium
     - The specification (section The double-height template) says that a block must strap both bars. Our own check of the routed block requires every VDDH pin shape of every crossing instance to touch a VDDH strap, with a planted fault that lays only the 2.94 um track.
     - Not covered yet. The check and its fault come with the demo block and stand in signoff/pending.

Findings of the review of CI's time
-----------------------------------

With three cells built, ``make check`` took 1,710 s on 2 cores at commit 99099ef, and each of the last two cells had added about 515 s.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The characteriser's decks ran at one largest step, set by the input's ramp, through the whole deck. A 10 ps deck took 0.83 ps steps through windows of up to 23 ns in which nothing moved, and the ten 10 ps decks of a cell's arc took most of the characteriser's time.
     - high
     - Edge decks (Characterisation and benches, section Time steps). The input's source carries a corner every 10 ps for 2 ns after each ramp and every 40 ps for 20 ns per pF of load, the ramps come in pieces of at most 10 ps, and elsewhere the step may grow to 0.2 ns.
     - char/steps.tcl against fine decks at every point of both corners, where no figure came out of bounds (same section). tests/unit/char_steps.test at three points against committed fine readings, with a point just past the limit, both orders of the worst score, and missing or garbled readings and reference files. signoff's arcs and rebuilt checks on the Liberty files rebuilt from the edge decks.
   * - R21
     - The old decks were not fine at ramps of 0.25 ns and slower, where they kept 10 ps. At 1 fF they read transitions up to 1.7 ps away from 1 ps decks, lsdn_x1's fall_transition at 0.25 ns 22.58 ps against 20.85 ps at tt.
     - low
     - The edge decks keep the 10 ps corners through every edge whatever its ramp, and read 20.98 ps there.
     - The same comparison with char/steps.tcl.
   * - R22
     - The spec check's own benches took 494 s of ``make check`` on 2 cores at commit b4a2c6b. The contention searches bisected 0.30 to 1.32 V in 7 or 8 transients of 76 ns each, at steps of up to 0.1 ns through windows where the latch had long settled, and the swing decks stepped at 10 ps through 35 ns to read settled levels.
     - medium
     - The contention decks search 0.64 to 0.96 V, which holds every corner's result, in 6 transients with steps of up to 0.5 ns. A result outside the range stops the bench with an error, never a pass. The swing decks take steps of up to 20 ps.
     - Every contention figure and every V_OH of the spec check was the same at every point and sample, and each V_OL moved by less than 1 uV, in ``signoff run --only spec`` at commits f2bd41b and ed5bd62. bench_contention.test runs both decks on stand-in cells at every threshold of the range, at 0.90 V and just past it, and above and below the range. bench_contention_comparison.test requires a transient of its own at 0.1 ns steps one grid step below the reported VDD to fail, and bench_swing_comparison.test holds the 20 ps deck to 10 ps steps.
