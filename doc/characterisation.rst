Characterisation and benches
============================

lsup_x1, lsdn_x1 and lsup_en_x1 each have their groups in the Liberty file of each of the two sign-off corners, a Verilog model and a bench for every row of the specification that concerns them. All of them simulate the netlist that ``signoff extract`` writes from the layout (build/extracted/CELL.spice), with the kit's corner models. Most of this note was written for lsup_x1, and the section Other cells gives what differs for the other two.

Characteriser
-------------

``tclsh char/characterise.tcl -corner tt`` (or ``ss``) writes the corner's Liberty file into build/lib, and ``make liberty`` runs both corners. ``make views`` copies the built files to lib/ and verilog/, and signoff's rebuilt check holds the committed copies equal to freshly built ones.

- Every table point is one ngspice deck with a rising and a falling edge of A. The input is a straight ramp whose 20% to 80% time is the table's transition. Each edge is followed by a window of 5 ns plus 100 ns per pF of load plus two ramps, and the deck stops the build when Y has not settled within 0.1% of its rail by the end of a window.
- The time step is fine where the cell switches and coarse where it has settled (section Time steps).
- Each leakage state is an operating point with A held, which is unique while VDD is up.
- Runs go through the project's run pool (char/runs.tcl) with one ngspice thread each, a job count of the machine's cores up to 8, and one folder per worker under build/char/CORNER-PID. A failed run, a missing reading or an unparsed line stops the build and names the deck, and no Liberty file is written.
- The driver prints its run count and the seconds per run.

The library's thresholds are 50% of each pin's own rail for delay and 20% and 80% for slew.

.. list-table::
   :header-rows: 1

   * - Liberty figure
     - How it is measured
   * - cell_rise, cell_fall
     - 50% of VDD at A to 50% of VDDH at Y
   * - rise_transition, fall_transition
     - 20% to 80% of VDDH at Y
   * - rise_power, one group per rail
     - Energy from that rail's source over the rising output's window, less that rail's static power in the state that follows times the window. The output rail's group, VDDH for lsup_x1, also has the load's C·VDDH² taken off, which that rail gives the load on this edge
   * - fall_power, one group per rail
     - The same over the falling output's window, with nothing taken off for the load
   * - capacitance of A
     - Charge from A's source over each edge divided by VDD, averaged over the table
   * - leakage_power, one group per state and rail
     - Power from that rail's source with A held, with the power from A's source added to the group of A's related power pin, VDD
   * - cell_leakage_power
     - The mean over the states of the sum over the rails

Each group names its rail with related_pg_pin, so a power tool can tell VDD's share from VDDH's. The rails of a cell are the ``rails`` entry of char/cells.tcl, which must list every supply among its ports and every pin's rail. The internal energy summed over the rails may fall below zero by integration noise only, taken as 0.1% of the load's C·V² plus 1 aJ. A single rail may read below zero by more than that, because the wiring of nodes that rise on the edge couples charge back into it. Before the input stage, lsup_x1's VDD group read -0.25 to -0.96 fJ on the rising output at tt, and the same charge came back on the falling one.

We add the input's gate leakage to the rail of its related power pin. The current comes from A's source, which in a design is the output of a driver on that rail, so that rail's supply pays for it. At tt with A high it is 16.5 pW of VDD's 134.4 pW, and with A low it is zero (the leakage runs of ``make liberty`` at commit c12aa41).

The tables are 5 by 5, over transitions of 0.01, 0.08, 0.25, 0.6 and 1.5 ns and loads of 1, 10, 45, 90 and 180 fF. The first transition is 10 ps because a kit buffer drives the light A pin with 15 to 19 ps edges, which a table starting at 20 ps would leave outside its range. max_capacitance of Y is 180 fF and max_transition of A is 1.5 ns.

Time steps
~~~~~~~~~~

ngspice lands on every corner of a PWL source and cuts its step after each one, so the input's source carries the corners that set the step. We call these decks edge decks.

- Each ramp comes in straight pieces of at most 10 ps, and in at least 20 pieces. The 10 ps table ramp thus has pieces of 0.83 ps.
- After each ramp the source holds its level with a corner every 10 ps for 2 ns, then every 40 ps for 20 ns per pF of load.
- Elsewhere the step may grow to 0.2 ns.
- The edge decks set abstol to 1e-14 A. At 1e-15 A, one deck of lsdn_x1 at tt (1.5 ns into 180 fF) stopped with a time step too small at a held corner, and at 1e-14 A none did. abstol decides only where currents are as small as the static ones, and the static power over a whole window is below 1 aJ.

Before this change every deck ran at one largest step of 10 ps, or a twentieth of the ramp where that was shorter. The 10 ps decks thus took 0.83 ps steps through windows of up to 23 ns in which nothing moved, and they took most of the characteriser's time.

We hold the edge decks to fine decks, which draw each ramp straight and keep a largest step of 1 ps, or a twentieth of a shorter ramp, throughout. ``tclsh char/steps.tcl -corner tt`` runs both kinds of deck at every point of every cell and prints each figure's worst score, which is its difference over the difference allowed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Allowed difference from the fine deck
   * - cell_rise, cell_fall, rise_transition, fall_transition
     - 0.5% or 1 ps, whichever is larger
   * - rise_power, fall_power of each rail
     - 0.5% of the larger of the figure and a tenth of the point's figures summed over the rails in magnitude
   * - rise and fall capacitance of the input, at each point
     - 1%

The floor on the energy is there for lsdn_x1's VDDH figure on the rising output, about -0.4 fJ against some 30 fJ on VDD. The fine and the old decks already differ by 4% on it.

We ran the comparison at tt and at ss on the three cells with the characteriser of commit 0ebb9b5, 100 edge and 100 fine decks at each corner on 3 workers. At ss the edge decks ran a second time, with ``-fine`` reading the first run's fine readings, after abstol had changed. None of the 1,000 scores at either corner is above 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst score at tt
     - Worst score at ss
   * - cell_rise, cell_fall
     - 0.20
     - 0.09
   * - rise_transition, fall_transition
     - 0.29
     - 0.19
   * - rise and fall capacitance
     - 0.17
     - 0.26
   * - rise_power, fall_power
     - 0.59
     - 0.67

The pin capacitances, as means over the 25 points, lie within 0.08% of the fine decks' at both corners. An edge deck took 2.0 s and a fine deck 12.9 s at tt, on a shared machine.

The old decks were not fine at ramps of 0.25 ns and slower, where they kept 10 ps. There, at the smallest load, they read transitions up to 1.7 ps away from the fine decks. lsdn_x1's fall_transition at 0.25 ns and 1 fF read 22.58 ps in ``make liberty`` at commit f2bd41b, against 20.85 ps in the fine deck and 20.98 ps in the edge deck. The Liberty's fastest transitions therefore move by up to that much with the edge decks.

tests/unit/char_steps.test runs the edge decks of lsup_x1 at tt at three points, among them 10 ps into 180 fF, and compares them with the fine decks' readings in tests/cases/char/fine_steps_tt.txt, which char/steps.tcl wrote with ``-reference``. The file records the MD5 sum of the extracted netlist it was made from, and the test fails on any other netlist, so the reference must be written again whenever the cell changes.

Liberty
-------

The files follow the kit's units (ns, pF, uA, pW) and add what a cell on two rails needs.

.. list-table::
   :header-rows: 1

   * - Attribute
     - Value
   * - voltage_map
     - VDD at the corner's VDD, VDDH at its VDDH, VSS at 0
   * - nom_voltage, operating_conditions
     - the corner's VDD, 1.20 V or 1.08 V
   * - pg_pin
     - VDD and VDDH as primary_power, VDDH with std_cell_main_rail, VSS as primary_ground
   * - A
     - related_power_pin VDD, input_signal_level VDD, level_shifter_data_pin, input_voltage_range 1.08 to 1.32 V
   * - Y
     - function A, related_power_pin VDDH, output_voltage_range 3.0 to 3.6 V, an internal_power group from A on each of VDD and VDDH
   * - cell
     - is_level_shifter, level_shifter_type LH, leakage_power when A and when !A on each of VDD and VDDH

``tclsh char/verilog.tcl LIBERTY FOLDER`` writes the Verilog model from the typical Liberty file. Its specify delays are the centre entry (0.25 ns, 45 fF) of cell_rise and cell_fall. The supply pins stand behind ``USE_POWER_PINS``, and with them the output is X unless VDD and VDDH are 1 and VSS is 0. A cell with a level_shifter_enable_pin is the exception: with its enable at 0 the output takes the function's value with the enable at 0 whenever its own rails (related_power_pin and related_ground_pin) are up, so lsup_en_x1's model holds Y at 0 with VDD off, as the cell does. char.test simulates such a model with Icarus Verilog through its supply and enable states.

Figures at 0.08 ns and 45 fF, from the files written by ``make liberty`` at commit c12aa41. Energy and leakage are given as VDD plus VDDH:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise delay
     - Fall delay
     - Rise internal energy
     - Fall internal energy
     - Capacitance of A
     - Leakage, A high
     - Leakage, A low
   * - tt, 1.20 V, 3.30 V, 25 °C
     - 0.545 ns
     - 1.142 ns
     - 0.026 + 0.227 pJ
     - 0.031 + 0.344 pJ
     - 2.47 fF
     - 134.4 + 2.7 pW
     - 183.4 + 3.2 pW
   * - ss, 1.08 V, 3.00 V, 125 °C
     - 0.945 ns
     - 1.938 ns
     - 0.020 + 0.190 pJ
     - 0.024 + 0.280 pJ
     - 2.38 fF
     - 620 + 194 pW
     - 1038 + 278 pW

Before the input stage (commit 9747bc3) A weighed 17.1 fF at tt and the same rise and fall delays were 0.410 and 1.065 ns. The stage costs about 0.13 ns of rise delay and adds the buffer's leakage on VDD.

signoff's logic, liberty and arcs checks pass on both files. OpenSTA and Yosys read them with no complaint, and every delay, slew, energy, capacitance and leakage that arcs simulates again agrees with the table. The arcs check compares a pin's energy summed over the rails, so it would pass with two rails' groups swapped or one left out. tests/unit/char_rails.test holds the per-rail figures instead, and the pending row irid:tool:arcs_power_per_rail says so.

Benches
-------

Each row of the specification has a bench under benches/, which signoff runs on the extracted cell at tt, ss, sf and fs. sf and fs have no Liberty file. Each bench is an ngspice deck with a Tcl post script, or a Tcl command that writes its own deck, and the scripts share benches/lib.tcl.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
   * - swing_lsup_x1
     - Three cells into 10, 45 and 90 fF. Y is read 5 ns after each edge of A, and the post script prints the least V_OH and the greatest V_OL as shares of VDDH
   * - quiescent_lsup_x1
     - Two cells on supplies of their own, one with A held high and one low, read at 1 us and 100 us. The script stops unless the two readings agree within 10% or 1 nA, and prints the greatest current from VDD or VDDH
   * - contention_lsup_x1
     - One ngspice process bisects VDD on a 10 mV grid from 0.64 to 0.96 V, with two cells starting in opposite latch states. The range has the result at tt and 25 °C near its middle and holds every corner's result. The script checks the record (top converts, bottom fails, the bracket is one step wide), so a result outside the range stops the bench, and prints the lowest VDD that converts
   * - standby_lsup_x1
     - Two cells each on its own VDDH source, held high and low, then VDD falls to 0 V between 100 and 200 ns with A following it. The current and the latch nodes are read at 1 ms and 10 ms and must agree within 10% and 1 mV, and each state is printed on its own
   * - devices_lsup_x1
     - Reads every MOS device of the netlist it is given, takes two cells through both input states and a power-down from each, and prints the largest abs(VGS), abs(VGD) and abs(VDS) per device class in settled states, and the peaks over the whole run with no limit
   * - kit_lsup_x1
     - lsup_x1 beside the kit's sg13g2_LevelUp, extracted from the kit's layout by ``signoff extract signoff/kit_reference.toml``, into 45 fF with the same edges. It prints both cells' area, delays and energy per cycle, and each cell's latch-node peak (the largest voltage that a latch node puts across a gate it drives, VDDH less the node's lowest voltage or the node's highest). The kit cell has no LEF macro, so its area is the box around its layers in the kit's GDS
   * - in_context_lsup_x1
     - The kit's sg13g2_buf_1 and sg13g2_buf_4 netlists on VDD drive A from a straight 167 ps edge, into 2.45 fF (one sg13g2_buf_1 input) and 45 fF on Y, in one ngspice run at tt. The script prints each arc's delay over the typical Liberty's at the slew measured on A and that load, looked up as OpenSTA does and refused outside the table, and the least and greatest of the eight ratios
   * - thresholds_lsdn_x1
     - A ramps from 0 to VDDH and back at 0.33 mV/us, so that the latch follows its own branch each way. The script reads A where Y first leaves 10% and last passes 90% of VDD on the way up, and the same on the way down, and prints the lower of the two 10% readings as the highest input read as 0 and the higher of the two 90% readings as the lowest read as 1
   * - quiescent_enable_low_lsup_en_x1
     - As quiescent_lsup_x1, with Y first raised and EN then lowered in the copy with A high, so that both copies hold EN low with VDD up
   * - standby_enable_low_lsup_en_x1
     - Two lsup_en_x1 copies, each brought from Y held high or low through EN low and then VDD off, beside two lsup_x1 copies in their held states from build/extracted/lsup_x1.spice, each on its own VDDH source. The currents are read at 1 s and 3 s, because the node between a pull-down and its footer settles over some 500 ms, and the script prints the greater lsup_en_x1 current over the lesser lsup_x1 one
   * - clamp_lsup_en_x1
     - One copy starts with VDD and EN up and A high, so Y is high. EN falls, then VDD, and Y is read 1 us later as a share of VDDH. The script refuses a run whose Y was not high before EN fell

Figures of the sign-off run of ``make check`` at commit c12aa41, worst over corners and the ``at`` points:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - Swing, V_OH
     - at least 0.99
     - 0.99991
     - ss, 125 °C, 3.0 V
   * - Swing, V_OL
     - at most 0.01
     - 0.000019
     - ss, 125 °C, 3.0 V
   * - Quiescent current
     - at most 1 uA
     - 0.0126 uA
     - sf, 125 °C, 3.0 V
   * - Contention margin
     - at most 0.90 V
     - 0.87 V
     - ss, -40 °C
   * - Contention margin, stretch
     - 0.75 V
     - 0.87 V, missed
     - ss, -40 °C
   * - Contention margin, 30 mismatch samples
     - at most 0.90 V
     - 0.82 V
     - tt, 25 °C, 3.6 V
   * - Standby, A high
     - at most 1 nA
     - 0.81 pA
     - tt
   * - Standby, A low
     - at most 1 nA
     - 1.06 pA
     - sf
   * - Device voltages, sg13_lv
     - at most 1.65 V (SG13G2 Process Specification, sections 2.1 and 2.2)
     - 1.20 V
     - tt
   * - Device voltages, sg13_hv
     - at most 3.6 V, the top of VDDH's range, above the 3.3 V of sections 2.4 and 2.5 (specification, section Device limits)
     - 3.60 V
     - VDDH 3.6 V
   * - Gate voltage of short sg13_hv devices
     - at most 1.32 V, the top of VDD's range, below the lengths for which sections 2.4 and 2.5 give a limit
     - 1.20 V
     - tt
   * - In-context ratio, least
     - at least 0.95
     - 1.0011
     - tt
   * - In-context ratio, greatest
     - at most 1.05
     - 1.0201
     - tt, sg13g2_buf_1 into 2.45 fF, rise

The kit comparison at tt reads 94.3 um² against 95.2 um², rise delays of 0.514 ns against 0.617 ns, fall delays of 1.113 ns against 0.711 ns, and 1.118 pJ against 1.090 pJ per cycle. signoff records the four ratios as goals with no bound. Before the input stage (commit 9747bc3) lsup_x1 read 90.7 um², 0.375 ns, 1.050 ns and 1.086 pJ in the same bench.

With the cell of commit cac8a5b, before the input stage, the in-context bench read a greatest ratio of 1.205 (sg13g2_buf_1 into 2.45 fF, rise), and 1.100, 1.071 and 1.030 for the other rise arcs, in ``signoff sim`` at tt.

Edge peaks
~~~~~~~~~~

The device-voltage rows read settled states. During an edge of A the low latch node dips below VSS, so a device that it gates sees more than VDDH for a few hundred picoseconds. The SG13G2 Process Specification gives 3.3 V "(Maximum)" for thick-oxide VGS in sections 2.4 and 2.5 and states no allowance for short peaks, so the peaks have no limit to be held to. The kit comparison bench prints the largest latch-node peak of each cell under the same edges (``signoff sim`` of kit_lsup_x1 at tt and VDDH 3.6 V, commit f586e18).

.. list-table::
   :header-rows: 1

   * - Cell
     - Lowest latch node
     - Highest latch node
     - Latch-node peak
   * - lsup_x1
     - -0.268 V (N1, after A falls)
     - 3.684 V (N2)
     - 3.868 V
   * - sg13g2_LevelUp
     - -0.522 V (lvld, after A rises)
     - 3.743 V (lvld)
     - 4.122 V

A second run of the same deck with 1 ps steps and Gear integration read 3.868 V and 4.124 V. The device-voltage bench's peak over all sg13_hv devices reads the same 3.87 V for lsup_x1 (hv_peak_v of devices_lsup_x1 at commit 495ad21).

A one-off probe of the extracted cell, not kept in the repository, found where the dip comes from and what would shrink it.

- The node dips about 0.27 V for 280 to 420 ps. About 0.12 V of it comes from the falling gate of its own pull-down and the rest from the other latch node's 3.6 V fall, coupled through the loads' and keepers' gates and 0.82 fF of wiring.
- The order of the two pull-downs' gate edges and the edge rate of A change the peak by less than 10 mV.
- The dip hardly depends on VDDH. At VDDH 3.3 V the peak is 3.58 V, still above 3.3 V.
- Stronger keepers, capacitance on the latch nodes, capacitance fed forward from A_B and A_BUF and a slower turn-off stage each take off part of the dip. Together they reached 3.680 V, with the lowest converting VDD at the 0.90 V limit, the rise delay 0.25 ns longer, the fall delay 0.43 ns longer and capacitors that the 26-site layout has no room for. Ideal gate edges timed so that each pull-down turns on before the other turns off still leave 3.647 V.
- N2 and Y also rise above VDDH on the falling edge of A, to 3.685 and 3.618 V, whatever the dip.

No change to the sizes brings the peak to 3.6 V without missing another row, so we keep the drawn cell. The peak stays in signoff/pending with both cells' figures.

Other cells
-----------

lsdn_x1 and lsup_en_x1 go through the same characteriser. An arc's entry in char/cells.tcl names the levels that hold the cell's other inputs, so lsup_en_x1's A arc runs with EN at VDDH and its EN arc with A at VDD, and a deck that leaves an input open stops the build. lsup_en_x1 has four leakage states, one for each level of A and EN, each an operating point that is unique with VDD up, because with EN low the clamp sets the latch.

.. list-table::
   :header-rows: 1

   * - Attribute
     - lsdn_x1
     - lsup_en_x1
   * - level_shifter_type
     - HL
     - LH
   * - A
     - related_power_pin VDDH, input_signal_level VDDH, level_shifter_data_pin, input_voltage_range 3.0 to 3.6 V
     - as lsup_x1's A
   * - EN
     -
     - related_power_pin VDDH, input_signal_level VDDH, level_shifter_enable_pin, input_voltage_range 3.0 to 3.6 V
   * - Y
     - function A, related_power_pin VDD, output_voltage_range 1.08 to 1.32 V
     - function A & EN, timing from A and from EN, related_power_pin VDDH

Figures at 0.08 ns and 45 fF, from the files written by ``make liberty`` at commit fe49b1b. Energy and leakage are given as VDD plus VDDH, and lsup_en_x1's are those of the A arc with EN high.

.. list-table::
   :header-rows: 1

   * - Cell and corner
     - Rise delay
     - Fall delay
     - Rise internal energy
     - Fall internal energy
     - Input capacitance
     - Leakage, A high
     - Leakage, A low
   * - lsdn_x1, tt
     - 0.259 ns
     - 0.373 ns
     - 0.032 − 0.011 pJ
     - 0.031 + 0.074 pJ
     - A 9.05 fF
     - 79.5 + 0.3 pW
     - 120.5 + 0.1 pW
   * - lsdn_x1, ss
     - 0.441 ns
     - 0.637 ns
     - 0.031 − 0.009 pJ
     - 0.032 + 0.059 pJ
     - A 8.70 fF
     - 386.5 + 52.8 pW
     - 729.6 + 11.3 pW
   * - lsup_en_x1, tt
     - 0.603 ns
     - 1.255 ns
     - 0.032 + 0.256 pJ
     - 0.037 + 0.383 pJ
     - A 2.47 fF, EN 36.79 fF
     - 134.4 + 3.8 pW
     - 183.4 + 4.0 pW
   * - lsup_en_x1, ss
     - 1.046 ns
     - 2.132 ns
     - 0.025 + 0.216 pJ
     - 0.029 + 0.312 pJ
     - A 2.38 fF, EN 35.04 fF
     - 620.1 + 296.0 pW
     - 1038.1 + 327.7 pW

- lsdn_x1's VDDH group on its rising output is below zero, because A's rising edge couples charge through the input PMOS's gate into VDDH, and the same charge is taken back on the falling edge. The sum over the rails stays positive.
- lsup_en_x1's EN arc is 0.451 ns rising and 0.614 ns falling at tt. The falling edge is the clamp charging N1, and the rising one is the footers letting MN1 pull N1 down.
- lsup_en_x1's VDDH leakage with EN low is 1.1 pW (A high) and 1.0 pW (A low) at tt, against 3.8 and 4.0 pW with EN high, because each leg's stack is then off twice.
- lsup_en_x1 is about 10% slower than lsup_x1 on both edges at tt, the cost of the footers' stack with the pull-downs widened to keep the contention margin.

signoff's logic, liberty and arcs checks pass on both cells at tt and ss. The logic check reads the input levels of A (lsdn_x1) and EN from Liberty at tt and ss, and at sf and fs, which have no Liberty file, from the levels given in signoff/crossing.toml.

The other benches of lsdn_x1 and lsup_en_x1 are the decks of lsup_x1 written for each cell, with the same post scripts. lsdn_x1's decks read VDD as the output's rail and hold A at its VDDH level while VDD falls. lsup_en_x1's hold EN at VDDH unless the row says otherwise, and its device-voltage bench adds two copies that hold EN low with VDD up and with VDD off. lsdn_x1's kit comparison uses the inverter pair of the kit's sg13g2_LevelDown, read at run time from the kit's schematic netlist (sg13g2_io.spi) and driven at the node after its ESD protection, because ``signoff extract`` cannot take that cell (its vss and iovss both tap the substrate). That side has no parasitics, and its area is the whole cell's box.

Figures of the sign-off run of ``make check`` at commit 919f334, worst over corners and the ``at`` points:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Where
   * - lsdn_x1_input_low
     - 1.174 V
     - fs, -40 °C, 3.0 V
   * - lsdn_x1_input_high
     - 1.613 V
     - sf, 125 °C, 3.6 V
   * - lsdn_x1_quiescent
     - 0.0098 uA
     - sf, 125 °C, 3.0 V
   * - lsdn_x1_standby_a_high, _a_low
     - 0.319 pA, 0.023 pA
     - sf, tt
   * - lsdn_x1_well_spacing
     - 1.80 um
     -
   * - lsup_en_x1_contention
     - 0.86 V
     - ss, -40 °C, 3.6 V
   * - lsup_en_x1_quiescent, _quiescent_enable_low
     - 0.0126 uA each
     - sf, 125 °C, 3.0 V
   * - lsup_en_x1_standby_a_high, _a_low
     - 1.15 pA, 1.22 pA
     - tt
   * - lsup_en_x1_standby_enable_low
     - 1.77, not met
     - sf
   * - lsup_en_x1_clamp
     - 7.7e-8 of VDDH
     - sf, 125 °C, 3.0 V
   * - lsup_en_x1_in_context_least, _greatest
     - 1.001, 1.018
     - tt
   * - lsup_en_x1_well_spacing
     - 2.22 um
     -

Both cells' swing rows read at least 0.9998 and at most 4.3e-5 of the output rail. The enable-low standby ratio is 0.37 at tt, 0.81 at ss and 0.09 at fs. At sf lsup_en_x1 draws 0.794 pA against lsup_x1's 0.450 pA, because with Y held at 0 its output PMOS is the off device, and at sf a PMOS leaks far more than the NMOS that is off in lsup_x1 with Y high. The row stands in signoff/pending. The device-voltage rows of lsup_en_x1 gave no value at sf and 3.6 V in that run, because the footer node was still moving when read. They are read later since commit abc8897, and ``signoff sim`` of that bench at all four corners then met every row.

Beside the kit at tt, lsdn_x1 reads 61.7 against 221.4 um² (the kit's whole cell), 0.239 against 0.074 ns rising, 0.421 against 0.441 ns falling and 0.211 against 0.120 pJ per cycle. The kit's pair is two inverters with no latch, so it is faster and lighter, but its first inverter runs on VDD, so it switches below 1.2 V and its thresholds are not centred for a 3.3 V signal. We have not measured them. lsup_en_x1 reads 130.6 against 95.2 um², 0.572 against 0.617 ns, 1.226 against 0.711 ns and 1.199 against 1.090 pJ beside sg13g2_LevelUp.

Tests and second simulations
----------------------------

The characteriser, the Verilog writer and every post script have tcltest cases in tests/unit/ (char.test, char_rails.test and the bench_*.test files): a reading just past each limit, unequal values in both orders wherever a worst, least or greatest is picked, and missing, empty and garbled output, which must fail. The characteriser's driver runs there on a stand-in for ngspice whose figures are worked by hand into the expected Liberty values.

Each kind of figure that signoff does not simulate again is compared once with a second simulation or a hand figure:

.. list-table::
   :header-rows: 1

   * - Figure
     - Comparison
     - Test
   * - Switching energy
     - A stand-in cell whose output stage is two smooth conductances charges 45 fF from VDDH. The supply gives 0.490 pJ, C·VDDH², all on the rising edge, and the internal energy of both edges is within 5 fJ of zero
     - char_comparison.test
   * - Energy and leakage per rail
     - A second stand-in charges 10 fF from VDDH on the rising edge and 5 fF from VDD on the falling one, and leaks through resistors and a switched conductance. Each rail's internal energy and leakage is within 0.5% and 0.05 fJ or pW of its hand figure, and the rails add up to the lumped hand figures, 108.9 and 7.2 fJ. A capacitor of 0.5 fF added from A to VDD gives VDD −0.72 fJ on the rising edge
     - char_comparison.test
   * - Power per rail in a power tool
     - The test holds OpenSTA's internal and leakage power of lsup_x1, between two kit buffers, to within 0.01% of the sum over the rails worked by hand from the built typical file's tables and the slews, load and activity of the run
     - liberty_tools.test
   * - Swing
     - The contention study's run on the extracted cell, with its own driver and decks, reads 0.9999 of VDDH 5 ns after the rising edge at ss, 125 °C, 3.0 V and 90 fF, where the bench reads 0.99995, and 0.0000 after the falling edge (Contention and standby study for lsup_x1, section Extracted cell)
     - a one-off comparison of the two documents' figures
   * - Standby leakage
     - An operating point seeded with ``.nodeset`` from the transient's end state gives each state's current within 10%
     - bench_comparisons.test
   * - Quiescent current
     - An operating point with A held gives the same currents
     - bench_comparisons.test
   * - Contention margin
     - Plain transients at ss, -40 °C and VDDH 3.6 V convert at the reported VDD and fail 20 mV below it
     - bench_contention_comparison.test
   * - Device voltages
     - The largest voltage of each device class and each gate net worked by hand at tt agree with one run of the bench's deck within 20 mV
     - bench_devices.test
   * - Liberty delay at a measured slew and load
     - The bench's lookup gives 0.325 ns at 0.4 ns and 0.02 pF in a 3 by 3 table worked by hand, and agrees within 1e-6 ns with OpenSTA's report_dcalc on the typical Liberty at nine slews and loads
     - bench_in_context.test
   * - Kit energy
     - A pure load switched by the same deck gives C·VDDH², and the kit bench's energy per cycle of lsup_x1 at tt (1.118 pJ at 20 ps and 45 fF, commit c12aa41) equals the Liberty's rise and fall power of both rails at that point plus C·VDDH² (0.628 plus 0.490 pJ), to 0.1 fJ
     - bench_kit.test
   * - Kit latch-node peak
     - Latch nodes driven through a known dip of 0.25 V below VSS and overshoot of 0.15 V above VDDH give VDDH plus 0.25 V. A one-off run of the same deck with 1 ps steps and Gear integration, not kept, agrees within 2 mV at tt and VDDH 3.6 V
     - bench_kit.test
   * - Transition tables
     - Both written tables carry the stand-in ngspice's 0.2 ns rising and 0.4 ns falling edges at every point, worked by hand
     - char.test
   * - Input thresholds
     - A DC sweep of A up and down on the extracted lsdn_x1 at tt gives the four crossings and both figures within 5 mV of the ramp. The two directions lie 58 mV apart, so swapped directions would fail
     - bench_thresholds_comparison.test
   * - Quiescent current with EN low
     - An operating point with EN low gives the transient's currents within 1 nA and Y within 1 mV
     - bench_enable_comparisons.test
   * - Standby with EN low and its ratio
     - Operating points seeded with each copy's state give each current and the ratio
     - bench_enable_comparisons.test
   * - Rail band margin
     - By hand, a poly bridge's Via1 pad reaches 3.30 um, 0.05 um short of the 3.35 um that keeps Mn.b's 0.21 um below the VDD rail's band, and lsdn_x1's N2 via reaches 3.33 um, 0.02 um short. The rail band rows of the sign-off run of ``make check`` at commit 3499505 read 0.05 um for lsup_x1 and lsup_en_x1 and 0.02 um for lsdn_x1. Shapes drawn one database unit inside and exactly at each rail's and pad's distance give -0.001 and 0 um
     - rail_band.test
   * - Clamp
     - The clamp holding N1 at VDDH gives Y under a thousandth of VDDH by hand, an operating point with VDD off agrees, and the extracted netlist with the clamp removed keeps Y high and fails
     - bench_enable_comparisons.test

The quiescent row catches the cross-coupled PMOS gates swapped in schematic and layout, a planted fault that signoff's faults check runs. By hand on a scratch netlist that copy draws 29 to 79 uA with A held.
