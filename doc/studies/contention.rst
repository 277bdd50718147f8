Contention and standby study for lsup_x1
=========================================

Design
------

lsup_x1 is the cross-coupled level-up cell. A is a 1.2 V input related to VDD and Y is a 3.3 V output related to VDDH, with Y = A.

======  =========  ======================
Port    Direction  Domain
======  =========  ======================
A       input      VDD (1.2 V)
Y       output     VDDH (3.3 V)
VDD     supply     1.2 V
VDDH    supply     3.3 V
VSS     ground     0 V
======  =========  ======================

A thin-oxide inverter on VDD makes A_B. MN1 (gate A) and MN2 (gate A_B) pull N1 and N2 down. This is the cell as the study ran it. Since commit 495ad21 MN1 takes its gate from an in-cell lv buffer of A_B (A_BUF), and the study's netlist carries that input stage too, so a new run of the study would not repeat the figures below exactly. Both gates still swing from VSS to VDD, so the fight described here is the same. MP1 and MP2 are cross-coupled loads on VDDH, each gated by the opposite node. The keepers MK1 and MK2 are cross-coupled NMOS from each node to VSS, gated like the load on the same node, so the low node is held at VSS even when VDD is off. An inverter on VDDH drives Y from N1.

The fight is between a pull-down and the load on its own node. When A rises, MN1 must pull N1 down while MP1 is still fully on, because its gate N2 is low. MN1 has only VDD on its gate and MP1 has the whole of VDDH, so at low VDD and high VDDH the pull-down can lose. N1 must fall far enough for MP2 to raise N2 and turn MP1 off. With keepers, MK2 also holds N2 low until N1 drops below its threshold, so N2 only rises once MP2 outdrives MK2. The falling edge is the same fight on the other side (MN2 against MP2, with MK1 holding N1).

Without keepers the latch has a DC barrier too, but a low one, and above it a weak pull-down still flips the latch, only slowly. The keepers raise the barrier, because N2 can only rise once MP2 outdrives MK2. Below the barrier the old state is a stable DC solution and the cell never flips, however long it is given. This is where the keeper's cost in contention margin comes from.

Method
------

The sweep, the static cross-check and the standby probe are schematic-level. Their decks hold the cell's devices and a 45 fF load and nothing else, so there are no wiring capacitances or resistances, no well or substrate parasitics and no mismatch. The section Extracted cell runs the drawn cell from its extracted netlist.

Sweep
~~~~~

``studies/contention/sweep.tcl`` fills the deck template ``convert.cir`` for each candidate, corner, temperature and VDD, runs ngspice in batch, and bisects for the lowest VDD that converts. The study's cell is the subcircuit lsup_study in ``studies/contention/lsup_study.spice``, whose core sizes and keepers are parameters with the drawn sizes as defaults. The study cases of ``tests/unit/schematic.test`` check each of its device lines (model, terminals, W, L, fingers and multiplier) against lsup_x1's device table with the same check that holds the netlist xschem writes from the schematic to that table, both as the candidate drawn runs it and from the defaults alone. The kit's sg13g2_LevelUp is taken from the kit's IO library netlist, included unchanged, and runs in the same sweep as the candidate ``kit``.

- Process corners tt, ss, sf, fs and ff for both the sg13_lv and sg13_hv models, at -40 °C and 125 °C.
- VDDH is 3.6 V and each copy of the cell drives 45 fF.
- VDD is bisected on a 10 mV grid from 0.30 V to 1.32 V. The top point is tried first, and the bottom only when every point above it converted. The result is the lowest grid point that converts, with the point 10 mV below it failing. A corner that fails at 1.32 V is reported as >1.32 and one that converts at 0.30 V as <=0.30.
- The worst figure of a candidate is the highest lowest VDD over its ten corner and temperature points.
- The delay and the VDDH charge per cycle are measured at tt, VDD 1.2 V, VDDH 3.3 V and 25 °C into 45 fF, from 50% of A to 50% of Y, with 20 ps input edges (``delay.cir``).
- The transient's largest step is 0.1 ns. Rerunning ss at -40 °C with a 0.02 ns step (``-corners ss -temps -40 -tstep 0.02``, at commit 975a153) gave the same lowest VDD for every candidate.

Definition of converting
~~~~~~~~~~~~~~~~~~~~~~~~

A candidate converts at a given VDD when all six readings below pass.

- Two copies of the cell share A and the supplies. Copy 0 starts with N1 high, N2 low and Y low. Copy 1 starts with N1 low, N2 high and Y high, the state opposite to A, as after power-up. The states are set as initial conditions of the transient's operating point and then released.
- A switches between 0 V and VDD with 20 ps edges. It starts at 0 V, rises at 5 ns, falls at 30 ns and rises again at 55 ns.
- Y of each copy is read 20 ns after each edge. After a rising edge Y must be at least 0.9 VDDH, and after the falling edge at most 0.1 VDDH.

So each copy makes both a rising and a falling flip, and between them the two copies flip from both latch states. The 20 ns window is our choice and matches a 20 MHz toggle rate. Its effect is shown in the table of windows below.

Runs and failures
~~~~~~~~~~~~~~~~~

Runs are spread over at most 3 workers with one ngspice thread each. Each run of a driver makes its own folder, ``build/contention/DRIVER-PID``, and each worker has a folder inside it with a copy of the kit's ``.spiceinit`` that sets ``num_threads=1``. Two drivers started at once therefore never share a folder. Every deck ends with ``RESULT name value`` lines. The sweep stops with an error naming the deck when ngspice exits non-zero, prints an error line, leaves a reading missing, empty or duplicated, or prints a reading that is not a plain decimal number. It never substitutes a value. The total run count is bounded before the sweep starts (9 runs per search and one per delay deck) and is printed at the end with the seconds per run.

The whole sweep, 10 candidates at 10 points, made 786 runs of at most 910 in 199 s on 3 workers, 0.74 s per run.

Results
-------

Every table of this section and of the sections Extracted cell and Standby comes from runs of the named commands at commit 975a153, on 3 workers of an 8-core machine. They repeat, figure for figure, the tables of the runs made before the study moved to studies/contention.

Candidates
~~~~~~~~~~

The names give the pull-down width, the load length and the keeper length. Every candidate but drawn starts from the plan's first estimate, which the candidate list names. Every pull-down but drawn's is made of 1.0 um fingers at L 0.45 um, every load is 0.3 um wide, and every keeper is 0.3 um wide. The input inverter (1.12/0.13 um and 0.74/0.13 um) is the same in every candidate, and so is the output inverter (PMOS 2.0/0.5 um in two fingers, NMOS 1.0/0.6 um) in every candidate but drawn.

==========  ==============  ==========  ============
Candidate   MN1, MN2 w/ng   MP1, MP2 l  MK1, MK2 w/l
==========  ==============  ==========  ============
n4_p05      4.0 um / 4      0.5 um      none
n4_p05_k06  4.0 um / 4      0.5 um      0.3/0.6 um
n6_p05      6.0 um / 6      0.5 um      none
n6_p05_k06  6.0 um / 6      0.5 um      0.3/0.6 um
n6_p07      6.0 um / 6      0.7 um      none
n6_p07_k06  6.0 um / 6      0.7 um      0.3/0.6 um
n6_p07_k20  6.0 um / 6      0.7 um      0.3/2.0 um
n6_p10_k06  6.0 um / 6      1.0 um      0.3/0.6 um
drawn       6.0 um / 3      0.6 um      0.3/1.0 um
kit         1.9 um / 1      0.3/0.45    none
==========  ==============  ==========  ============

n4_p05 is the plan's starting point. drawn is lsup_x1 as it is drawn, with 2.0 um pull-down fingers and its own output inverter (PMOS 2.0/0.5 um in two fingers, NMOS 1.76/0.6 um in four fingers). For the kit, the load column gives w/l, and its pull-downs are at L 0.45 um.

Lowest VDD that converts
~~~~~~~~~~~~~~~~~~~~~~~~

Made by ``tclsh studies/contention/sweep.tcl``. Voltages are in V. The delay and charge columns are at tt, 1.2 V, 3.3 V and 25 °C into 45 fF.

==========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  =====  ========  =======  =======  ====
candidate   tt/-40  tt/125  ss/-40  ss/125  sf/-40  sf/125  fs/-40  fs/125  ff/-40  ff/125  worst  worst at  rise ns  fall ns  Q fC
==========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  =====  ========  =======  =======  ====
n4_p05      0.82    0.75    0.88    0.81    0.87    0.79    0.77    0.70    0.75    0.67    0.88   ss/-40    0.365    0.760    243
n4_p05_k06  0.90    0.85    0.95    0.90    0.95    0.90    0.85    0.80    0.84    0.80    0.95   ss/-40    0.378    0.798    250
n6_p05      0.78    0.70    0.84    0.76    0.82    0.74    0.73    0.65    0.71    0.62    0.84   ss/-40    0.320    0.809    251
n6_p05_k06  0.84    0.79    0.90    0.84    0.89    0.83    0.80    0.74    0.78    0.73    0.90   ss/-40    0.329    0.830    257
n6_p07      0.76    0.67    0.82    0.74    0.80    0.71    0.72    0.63    0.69    0.60    0.82   ss/-40    0.318    0.992    255
n6_p07_k06  0.82    0.75    0.88    0.81    0.86    0.79    0.77    0.71    0.76    0.69    0.88   ss/-40    0.327    1.013    261
n6_p07_k20  0.80    0.73    0.86    0.79    0.85    0.77    0.76    0.68    0.74    0.66    0.86   ss/-40    0.341    1.181    292
n6_p10_k06  0.79    0.71    0.85    0.78    0.83    0.75    0.75    0.67    0.73    0.65    0.85   ss/-40    0.326    1.317    270
drawn       0.82    0.76    0.87    0.81    0.86    0.80    0.77    0.71    0.76    0.70    0.87   ss/-40    0.355    0.924    290
kit         0.94    0.89    0.99    0.95    0.99    0.94    0.88    0.84    0.88    0.83    0.99   ss/-40    0.626    0.731    327
==========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  =====  ========  =======  =======  ====

The limit is a lowest VDD of at most 0.90 V at every corner, with a stretch goal of 0.75 V.

- ss at -40 °C is the worst point for every candidate, with sf at -40 °C within 20 mV. Cold slow NMOS has the highest threshold, so the pull-down's gate drive from VDD is weakest there.
- The keeper costs 50 to 90 mV at every corner (n6_p07 against n6_p07_k06), 60 mV at the worst point. A keeper 2.0 um long instead of 0.6 um wins back 20 mV, at 0.17 ns more fall delay and 31 fC more charge per cycle.
- Without keepers, widening the pull-down from 4 to 6 um gains 40 to 50 mV, and lengthening the load from 0.5 to 0.7 um gains another 20 mV at the worst point. The longer load slows the falling output, because the same load then charges N1.
- No candidate within the drawing rules reaches the 0.75 V stretch goal at ss and -40 °C.
- The kit's sg13g2_LevelUp needs 0.99 V at ss and -40 °C and so misses the 0.90 V limit under this definition. Its delay and charge (0.63 ns, 0.73 ns and 327 fC) agree with the planning probe of the same cell, which is the second simulation for the delay and charge figures.

Window
~~~~~~

The lowest VDD at ss and -40 °C for three read windows. Made by ``tclsh studies/contention/sweep.tcl -only "n4_p05 n6_p07 n6_p07_k06 kit" -corners ss -temps -40 -window W`` with W = 5, 20 and 100.

==========  ====  =====  ======
Candidate   5 ns  20 ns  100 ns
==========  ====  =====  ======
n4_p05      0.90  0.88   0.86
n6_p07      0.85  0.82   0.81
n6_p07_k06  0.88  0.88   0.88
kit         1.02  0.99   0.96
==========  ====  =====  ======

Without keepers the figure is a speed limit and falls as the window grows. With keepers it does not move, because it is the static barrier described above.

Static cross-check
~~~~~~~~~~~~~~~~~~

``tclsh studies/contention/hold.tcl`` holds A at VDD, seeds the state with Y low and sweeps VDD upward in 1 mV steps at DC, each point starting from the last. It reports the VDD at which the seeded state vanishes and Y rises through VDDH/2. For the keeper candidates this is the same static barrier that the transient bisection finds, and it lands within the 10 mV grid step of the sweep.

==========  ======  ======  ===========
Candidate   Corner  DC (V)  Sweep (V)
==========  ======  ======  ===========
n4_p05_k06  ss/-40  0.943   0.95
n6_p05_k06  ss/-40  0.892   0.90
n6_p07_k06  ss/-40  0.873   0.88
n6_p07_k06  sf/-40  0.858   0.86
n6_p07_k20  ss/-40  0.857   0.86
n6_p10_k06  ss/-40  0.848   0.85
drawn       ss/-40  0.868   0.87
drawn       sf/-40  0.856   0.86
n6_p07      ss/-40  0.678   0.82
kit         ss/-40  0.718   0.99
==========  ======  ======  ===========

Without keepers the DC barrier is 140 to 270 mV below the transient figure, so those candidates are limited by how fast they flip, not by whether they can.

Chosen sizes
------------

We draw the candidate named drawn. It is n6_p07 with keepers, a 0.6 um load and a doubled output inverter, fitted to the double-height row.

=============  =============  =======  ======  ==
Device         Model          w (um)   l (um)  ng
=============  =============  =======  ======  ==
Input PMOS     sg13_lv_pmos   1.12     0.13    1
Input NMOS     sg13_lv_nmos   0.74     0.13    1
MN1, MN2       sg13_hv_nmos   6.0      0.45    3
MP1, MP2       sg13_hv_pmos   0.3      0.6     1
MK1, MK2       sg13_hv_nmos   0.3      1.0     1
Output PMOS    sg13_hv_pmos   2.0      0.5     2
Output NMOS    sg13_hv_nmos   1.76     0.6     4
=============  =============  =======  ======  ==

The kit's model subcircuits take w, l and ng, with w the total width over all fingers, so each pull-down finger is 2.0 um. The sg13_hv model cards are valid from L 0.45 um (NMOS) and 0.40 um (PMOS) and from W 0.30 um, and the sg13_lv cards from L 0.13 um and W 0.15 um. Every device above is inside those ranges.

- With keepers, lsup_x1 converts down to 0.87 V at its worst point, ss at -40 °C, 30 mV inside the 0.90 V limit. The 6 um pull-down wins back most of what the keeper costs, as n4_p05_k06 at 0.95 V shows.
- The pull-down is the widest that the study allows. Drawn as three 2.0 um fingers it fits one half of the double-height row each, MN1 below the VDD rail and MN2 above it.
- The load is 0.6 um long. Against the 0.7 um load first drawn it costs at most 10 mV, 0.87 V against 0.87 V at ss and 0.86 V against 0.85 V at sf, both at -40 °C on the extracted cell (section Extracted cell). It pulls N1 up faster, which shortens the fall delay. n6_p05_k06 shows that 0.5 um would leave no margin (0.90 V).
- The keepers are 1.0 um long, where 0.6 um would do to hold the node. A longer keeper is weaker in the fight, as n6_p07_k20 against n6_p07_k06 shows (20 mV). drawn also differs from n6_p07_k06 in its fingering, its load and its output inverter, so the gap between the two is not the keeper's alone. Each keeper lies in the strip below or above the VDDH island, beside its load, and shares the load's gate.
- The output inverter is twice the size that was first drawn (PMOS 1.0/0.5 um, NMOS 0.88/0.6 um), which missed the swing row once extracted (section Extracted cell). Each half of the cell holds one PMOS finger and two NMOS fingers, so the VDDH island stays narrow enough for the cell to be 25 sites wide. The rise delay into 45 fF is 0.36 ns against the kit's 0.63 ns, and the fall delay 0.92 ns against 0.73 ns.
- The stretch goal of 0.75 V is met only at the fast and hot points. We see no way to reach it at ss and -40 °C within 6 um of pull-down and the 0.5 um floor on the load's length (SG13G2 Process Specification, section 2.5 HV-PMOS, gives its limit with VDDH on the gate from that length).

Extracted cell
--------------

``tclsh studies/contention/extracted.tcl`` runs the drawn cell from the netlist that ``signoff extract signoff/crossing.toml lsup_x1`` writes, beside the kit's sg13g2_LevelUp extracted in the same way from the kit's own layout by ``signoff extract signoff/kit_reference.toml sg13g2_LevelUp``. Both netlists carry Magic's wiring capacitance and no wire resistance. The driver checks each netlist's subcircuit, its ports and the latch nodes that it seeds before any run.

- Swing and delay: one deck per point holds both cells on one input A with 20 ps edges, each cell on its own load and seeded in the state of A low. Y is read 5 ns after each edge of A as a share of VDDH, against the swing row of the specification (at least 0.99 and at most 0.01). The delay runs from 50% of VDD on A to 50% of VDDH on Y.
- The points are tt at 1.20 V and ss, sf and fs at 1.08 V, each at -40, 25 and 125 °C with VDDH at 3.0 and 3.6 V, and tt at 25 °C with 3.3 V. Each point runs into 10, 45 and 90 fF.
- Contention: the bisection of the sweep, with the same definition of converting, at VDDH 3.6 V.

Results
~~~~~~~

The figures below were made by ``tclsh studies/contention/extracted.tcl`` on the cell as now drawn, 228 runs of at most 255 in 116 s on 3 workers. The cell as first drawn, with the output inverter at half this size and 0.7 um loads, is shown beside it from the same driver on the netlist that ``signoff extract`` wrote from its layout at commit dfe6ece.

==================================================  ==============  =============  ==============
Figure                                              lsup_x1 first   lsup_x1 now    sg13g2_LevelUp
==================================================  ==============  =============  ==============
Least V_OH share, ss, at 125 °C, 3.0 V, 90 fF       0.9870          0.9999         1.0000
Least V_OH share, tt, sf and fs                     0.9940          1.0000         1.0000
Greatest V_OL share, any corner                     0.0011          0.0000         0.0000
Rise delay, tt, 25 °C, 45 fF                        0.565 ns        0.375 ns       0.617 ns
Fall delay, tt, 25 °C, 45 fF                        1.275 ns        1.050 ns       0.711 ns
Y rise time 10 to 90%, tt, 25 °C, 45 fF             0.876 ns        0.452 ns       0.320 ns
Rise delay, ss, 125 °C, 45 fF                       0.974 ns        0.691 ns       1.512 ns
Fall delay, ss, 125 °C, 45 fF                       2.186 ns        1.798 ns       1.431 ns
Lowest VDD that converts, ss, -40 °C                0.87 V          0.87 V         0.98 V
Lowest VDD that converts, sf, -40 °C                0.85 V          0.86 V         0.99 V
==================================================  ==============  =============  ==============

- The cell as first drawn missed the swing row at exactly one point, ss at 125 °C with VDDH at 3.0 V into 90 fF, where its output PMOS of 1.0 um charged 90 fF too slowly. The worst point is the same for every corner, the hottest with the lowest VDDH and the largest load.
- As now drawn, the cell meets the swing row at every point read, with 0.9999 of VDDH at that worst point.
- Its worst lowest converting VDD is 0.87 V at ss and -40 °C, the same as at schematic level. The keepers make the threshold a DC barrier, which wiring capacitance hardly moves.
- The rise delay is 0.6 of the kit's at tt and 0.5 of it at ss. The fall is slower than the kit's, by 0.34 ns at tt and 0.37 ns at ss, because N1 rises through the weak 0.3 um load against the output inverter's gates and N1's wiring. The extracted fall is 0.13 ns longer than at schematic level.
- We kept the cell 25 sites wide. The output inverter's second half takes the place that the island tie had above the VDD rail, and each half of the island now has its own tie between its load and the rail.

The review that found the swing miss read 0.58, 1.28 and 0.88 ns for the first cell's rise delay, fall delay and rise time at tt, and 0.63 and 0.72 ns for the kit's delays, with 0.987 and 1.000 of VDDH at the worst point. Our driver lands within 15 ps and 0.001 of each, which is the second simulation for the swing and delay figures. A one-off run of the sweep's ``delay.cir`` on the two extracted netlists of the cell as now drawn, not kept as a script, gave the driver's delays at tt to the picosecond.

Standby
-------

Probe
~~~~~

``studies/contention/standby.tcl`` holds the drawn cell in each state at nominal supplies, then ramps VDD from 1.2 V to 0 V between 100 ns and 200 ns, with A following VDD (``standby.cir``). A long transient reads N1 and the current drawn from VDDH at 1 us, 100 us, 1 ms and 10 ms. The same deck also solves the operating point with VDD at 0 V, seeded with the held state, to give the settled values. It runs with the keepers removed and with the chosen keepers.

- A high before power-down leaves N1 low, N2 high and Y high. This is the state in which N1 floats.
- A low before power-down leaves N1 high, N2 low and Y low.
- gmin and abstol are lowered to 1e-15, and the integration is Gear, because trapezoidal steps of 20 us ring by hundreds of pA in the supply current.

The limit is 1 nA from VDDH at tt and 25 °C after settling, judged on the larger of the 10 ms reading and the settled value.

Readings
~~~~~~~~

Made by ``tclsh studies/contention/standby.tcl``. Voltages are in V.

======  ====  =======  ====  ======  ========  ======  =======  =====  ========  =======  =======  =======  =======  ======  =====
corner  temp  keeper   A     N1@1us  N1@100us  N1@1ms  N1@10ms  N1@op  I@1us     I@100us  I@1ms    I@10ms   I@op     Y@10ms  limit
======  ====  =======  ====  ======  ========  ======  =======  =====  ========  =======  =======  =======  =======  ======  =====
tt      25    none     high  -0.054  -0.048    -0.020  0.019    0.024  -5.02 pA  515 fA   699 fA   833 fA   844 fA   3.300   met
tt      25    none     low   3.300   3.300     3.300   3.300    3.300  8.55 pA   1 pA     1.21 pA  1.23 pA  1.23 pA  0.000   met
tt      25    0.3/1.0  high  0.000   0.000     0.000   0.000    0.000  -4.48 pA  897 fA   832 fA   832 fA   832 fA   3.300   met
tt      25    0.3/1.0  low   3.300   3.300     3.300   3.300    3.300  1.24 pA   1.24 pA  1.24 pA  1.24 pA  1.24 pA  0.000   met
ff      125   none     high  -0.007  0.007     0.007   0.007    0.007  1.06 nA   1.13 nA  1.13 nA  1.13 nA  1.13 nA  3.300   -
ff      125   none     low   3.300   3.300     3.300   3.300    3.300  1.27 nA   1.29 nA  1.29 nA  1.29 nA  1.29 nA  0.000   -
ff      125   0.3/1.0  high  0.000   0.000     0.000   0.000    0.000  1.14 nA   1.13 nA  1.13 nA  1.13 nA  1.13 nA  3.300   -
ff      125   0.3/1.0  low   3.300   3.300     3.300   3.300    3.300  1.29 nA   1.29 nA  1.29 nA  1.29 nA  1.29 nA  0.000   -
sf      25    none     high  -0.061  -0.056    -0.023  0.129    0.802  -7.44 pA  249 fA   389 fA   784 fA   8.23 uA  3.300   -
sf      25    none     low   3.300   3.300     3.300   3.300    3.300  9.39 pA   1.89 pA  2.05 pA  1.99 pA  1.93 pA  0.000   -
sf      25    0.3/1.0  high  0.000   0.000     0.000   0.000    0.000  -7.06 pA  566 fA   574 fA   574 fA   574 fA   3.300   -
sf      25    0.3/1.0  low   3.300   3.300     3.300   3.300    3.300  2.13 pA   2.13 pA  2.13 pA  2.13 pA  2.13 pA  0.000   -
sf      125   none     high  -0.029  0.066     0.081   0.081    0.081  140 pA    191 pA   207 pA   207 pA   207 pA   3.300   -
sf      125   none     low   3.300   3.300     3.300   3.300    3.300  256 pA    290 pA   290 pA   290 pA   290 pA   0.000   -
sf      125   0.3/1.0  high  0.000   0.000     0.000   0.000    0.000  189 pA    161 pA   161 pA   161 pA   161 pA   3.300   -
sf      125   0.3/1.0  low   3.300   3.300     3.300   3.300    3.300  292 pA    292 pA   292 pA   292 pA   292 pA   0.000   -
======  ====  =======  ====  ======  ========  ======  =======  =====  ========  =======  =======  =======  =======  ======  =====

The readings at 1 us still carry the discharge of the ramp, which is why some are negative.

- With the keepers and A high, N1 is the low node and stays at 0.000 V at every point from 1 us on. With A low, N1 stays at VDDH and the low node is N2, which the probe does not read. The current is within 10% of its settled value by 100 us. At tt and 25 °C the cell draws 0.83 pA with A high and 1.24 pA with A low, far inside 1 nA.
- Without the keepers, N1 floats up slowly at 25 °C and is still rising at 10 ms. At sf and 25 °C it settles at 0.80 V, which half opens the output NMOS and draws 8.2 uA. At tt and 25 °C our 6 um pull-down leaks enough to hold N1 at 20 mV. A narrower pull-down floats higher. The plan's 4 um core without keepers settles at 0.12 V at tt and at 1.76 V and 67 uA at sf, both at 25 °C (``tclsh studies/contention/standby.tcl -candidate n4_p05 -points "tt 25 sf 25"``).
- Rerunning to 3 s (``tclsh studies/contention/standby.tcl -points "tt 25 sf 25" -last 3``) reached the settled values of the table at both points, with and without keepers, so the seeded operating point is the state the transient ends in. Without keepers at sf and 25 °C, N1 has reached 0.802 V and the current 8.23 uA by 3 s, and Y has sagged to 3.275 V.
- At 125 °C the current is set by the other off devices, not by N1. The keepers leave it within 0.01 nA of the figure without them, both at ff (1.13 to 1.29 nA) and at sf.
- With A low the far node N2 floats instead. It only drives MP1's gate further on, so N1 and Y stay put with or without keepers.

Keeper choice
~~~~~~~~~~~~~

0.3/0.6 um is the smallest keeper allowed. 0.3 um is the lower end of the sg13_hv model's width range and 0.6 um the shortest L for which the SG13G2 Process Specification (section 2.4 HV-NMOS) gives a limit with VDDH on the gate. It holds the low node at 0.000 V at every point probed (``tclsh studies/contention/standby.tcl -candidate n6_p07_k06``), and so does the drawn 0.3/1.0 um keeper in the table above. A longer keeper holds the same and wins back part of the contention margin that the keeper costs, against more fall delay and charge. We draw 1.0 um, which costs no area in the cell.

Stacked legs of lsup_en_x1
--------------------------

lsup_en_x1 is lsup_x1 with a blocking enable, Y = A & EN, with EN and Y in the VDDH domain. An sg13_hv_nmos footer gated by EN sits between each pull-down and VSS, and an sg13_hv_pmos clamp from VDDH to N1, also gated by EN, sets the latch to Y = 0 while EN is low.

=============  =============  =======  ======  ==
Device         Model          w (um)   l (um)  ng
=============  =============  =======  ======  ==
MN1, MN2       sg13_hv_nmos   8.0      0.45    4
MF1, MF2       sg13_hv_nmos   6.0      0.6     3
MC             sg13_hv_pmos   1.0      0.5     1
=============  =============  =======  ======  ==

Every other device is sized as in lsup_x1. With EN high the footers conduct and the clamp is off, so the cell converts like lsup_x1, but each leg is now a stack of two devices. The footer's drop takes gate drive and drain voltage from the pull-down while it fights the load, so the lowest VDD that converts rises unless the pull-down or the footer grows.

Method
~~~~~~

The study's subcircuit takes the footers and the clamp when its parameter enable is 1, and ties EN to VDDH inside, so the footers conduct and the clamp is off. The sweep, the definition of converting and the static cross-check are those of the sections above, schematic-level at VDDH 3.6 V. The candidates are in ``studies/contention/enable_candidates.tcl``, with lsup_x1 as drawn first as the reference.

- Every footer is at L 0.6 um, because its gate sees VDDH (SG13G2 Process Specification, section 2.4 HV-NMOS), in fingers of 2.0 um.
- Every pull-down is at L 0.45 um in fingers of 2.0 um, 6 um as in lsup_x1 or 8 um.
- The clamp is 1.0/0.5 um in every candidate. It is off throughout the sweep and adds only its drain to N1.

The names give the pull-down and the footer width, so n8_f6 is lsup_en_x1 as drawn.

Results
~~~~~~~

Made by ``tclsh studies/contention/sweep.tcl -candidates studies/contention/enable_candidates.tcl -jobs 2`` at commit 42469fa, 552 runs of at most 637 in 291 s on 2 workers. Voltages are in V. The delay and charge columns are at tt, 1.2 V, 3.3 V and 25 °C into 45 fF. The drawn row carries lsup_x1's input stage, which the table of the section Lowest VDD that converts predates, so its delays differ from that table.

=========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  =====  ========  =======  =======  ====
candidate  tt/-40  tt/125  ss/-40  ss/125  sf/-40  sf/125  fs/-40  fs/125  ff/-40  ff/125  worst  worst at  rise ns  fall ns  Q fC
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  =====  ========  =======  =======  ====
drawn      0.82    0.76    0.87    0.81    0.86    0.80    0.77    0.71    0.76    0.70    0.87   ss/-40    0.489    0.990    289
n6_f2      0.87    0.82    0.93    0.87    0.93    0.87    0.82    0.77    0.82    0.76    0.93   ss/-40    0.660    1.080    302
n6_f4      0.85    0.79    0.90    0.84    0.89    0.84    0.80    0.74    0.79    0.73    0.90   ss/-40    0.572    1.042    296
n6_f6      0.84    0.78    0.89    0.83    0.88    0.82    0.79    0.73    0.78    0.72    0.89   ss/-40    0.545    1.030    295
n8_f2      0.84    0.78    0.90    0.84    0.89    0.83    0.80    0.73    0.79    0.72    0.90   ss/-40    0.647    1.115    306
n8_f4      0.82    0.75    0.87    0.81    0.86    0.80    0.77    0.70    0.76    0.69    0.87   ss/-40    0.564    1.076    301
n8_f6      0.81    0.74    0.86    0.80    0.85    0.79    0.76    0.69    0.75    0.68    0.86   ss/-40    0.538    1.063    300
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  =====  ========  =======  =======  ====

``tclsh studies/contention/hold.tcl -candidates studies/contention/enable_candidates.tcl -jobs 2``, at the same commit, gives the static barrier at -40 °C. Voltages are in V.

=========  ========  ===========  ========  ===========
Candidate  ss DC     ss sweep     sf DC     sf sweep
=========  ========  ===========  ========  ===========
drawn      0.868     0.87         0.856     0.86
n6_f2      0.919     0.93         0.919     0.93
n6_f4      0.894     0.90         0.888     0.89
n6_f6      0.885     0.89         0.877     0.88
n8_f2      0.892     0.90         0.888     0.89
n8_f4      0.866     0.87         0.857     0.86
n8_f6      0.858     0.86         0.846     0.85
=========  ========  ===========  ========  ===========

- ss at -40 °C is still the worst point for every candidate, with sf at -40 °C within 10 mV.
- The static barrier lies 2 to 11 mV below the sweep's figure for every candidate, so with footers the threshold is still the DC barrier that the keepers make.
- On 6 um pull-downs the footer costs 20 mV at the worst point when it is 6 um wide, 30 mV at 4 um and 60 mV at 2 um. n6_f4 sits on the 0.90 V limit and n6_f2 misses it.
- Widening the pull-downs to 8 um wins back 30 mV for every footer. n8_f6 converts down to 0.86 V, 10 mV below lsup_x1 as drawn, and n8_f4 matches lsup_x1.
- The footers slow both edges at tt, by 50 to 170 ps on the rise and by 40 to 125 ps on the fall, and add 6 to 17 fC of VDDH charge per cycle. The wider footer is faster on both edges.
- n8_f6, as drawn, has the most margin of the candidates, 40 mV inside the 0.90 V limit at ss and -40 °C. No candidate reaches the 0.75 V stretch goal at ss or sf cold.

Extracted cell
~~~~~~~~~~~~~~

The contention bench of the specification (``benches/lsup_en_x1_contention.cir`` with ``benches/contention.tcl``) runs the same bisection on the netlist that ``signoff extract signoff/crossing.toml lsup_en_x1`` writes, with EN tied to VDDH, at VDDH 3.6 V. Made by ``signoff sim -j 2 signoff/crossing.toml contention_lsup_en_x1 --corner tt,ss,sf,fs --samples 0`` at commit aae1907. Voltages are in V.

======  ======  =====  ======
Corner  -40 °C  25 °C  125 °C
======  ======  =====  ======
tt      0.81    0.79   0.74
ss      0.86    0.85   0.80
sf      0.85    0.84   0.79
fs      0.76    0.75   0.70
======  ======  =====  ======

- The worst point is ss at -40 °C with 0.86 V, 40 mV inside the limit, as at schematic level. At the points that both runs share, the extracted cell lies within 10 mV of n8_f6.
- With mismatch, the 30 samples of the row at tt and 25 °C convert down to 0.79 to 0.80 V (the same command with ``--corner tt,ss`` and samples left on).
- The 0.75 V stretch goal is met only at tt and 125 °C and at fs at 25 and 125 °C.

Running the study
-----------------

=============================================  ==============================  ================
Command                                        Runs                            Time on 3 cores
=============================================  ==============================  ================
``tclsh studies/contention/sweep.tcl``         786 of at most 910              199 s
``tclsh studies/contention/hold.tcl``          20                              4 s
``tclsh studies/contention/standby.tcl``       16                              3 s
``tclsh studies/contention/extracted.tcl``     228 of at most 255              116 s
``tclsh tests/unit/contention.test``           no simulation                   1 s
``tclsh tests/unit/extracted.test``            no simulation                   3 s
=============================================  ==============================  ================

The runs of the section Stacked legs of lsup_en_x1 were made on 2 workers: the sweep with the footer candidates in 291 s (552 runs of at most 637, 1.04 s per run) and the static cross-check in 6 s (14 runs).

The drivers need ``PDK_ROOT`` set and ngspice on the path. Each driver writes only in its own run folder under ``build/contention``, or under ``DIR/contention`` with ``-build DIR``, and prints the folder's name first. extracted.tcl needs both extracted netlists first, which ``make extracted`` builds. ``-out FILE`` writes the sweep's table as CSV, ``-only``, ``-corners`` and ``-temps`` narrow it, and ``-candidates FILE`` reads another list in the form of ``studies/contention/candidates.tcl``. The unit tests replace ngspice with a stand-in script and read kept ngspice output from ``tests/cases/contention``.
