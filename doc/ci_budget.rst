CI budget
=========

CI must end within 60 minutes on a machine that may have only 2 cores, and the whole library with the routed block is to fit in 45 of them. We keep the budget in counted runs, because the machines are shared and a time is not stable, and we measure the seconds again whenever a step changes.

Measured steps
--------------

The figures below come from one run of ``bash .ci/run`` in a fresh clone at commit 5f6a965, pinned to 2 cores with ``taskset -c 0,1`` on an 8-core machine, with an empty HOME. ``make check`` took 633 s and the whole of ``.ci/run`` 636 s. The sign-off verdict was SIGNOFF OPEN with routed and spec open, spec's one open item being lsup_en_x1_standby_enable_low at sf, and the faults check passed 7 of 7. In the same clone and on the same cores we then timed the build and the unit tests again on their own, and the sign-off run is what is left of ``make check``.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Work
     - Seconds on 2 cores
   * - Build
     - ``make netlists layouts extracted``, within ``make all``
     - 3 schematics, 3 layouts, 4 extractions with the kit's LevelUp
     - 8
   * - Characterisation
     - ``make liberty``, within ``make all``
     - 216 ngspice runs, 108 a corner (25 delay decks for each of the four arcs and 8 leakage states), on 2 workers
     - 181 (89 at tt with 1.64 s a run, 92 at ss with 1.70 s)
   * - Unit tests
     - ``tclsh tests/run.tcl``
     - 894 tcltest cases in 30 files
     - 80
   * - Sign-off
     - ``signoff run signoff/crossing.toml``
     - DRC, LVS and extraction of 3 cells, the abutment array, logic, Liberty and arcs at tt and ss, 384 bench runs over four corners, 7 planted faults
     - 364

Within the sign-off run, the checks' own times as signoff printed them were 314 s for spec, 49 s for logic, 48 s for the faults, 47 s for arcs, 37 s for abutment and 17 s for DRC. The checks run side by side, so these add up to more than the run.

The same ``make check`` took 1,710 s at commit 99099ef and 957 s at commit b4a2c6b. Between b4a2c6b and 5f6a965 two things changed.

- The characteriser's decks keep a fine step only where the cell switches (Characterisation and benches, section Time steps). Characterisation fell from 350 to 181 s.
- The contention decks search 0.64 to 0.96 V in 6 transients with steps of up to 0.5 ns, and the swing decks step at up to 20 ps (Design review findings, R22). The spec check fell from 494 to 314 s.

Per cell
--------

We count the spec check's benches by replaying each run that the sign-off run recorded, one at a time on one core, with ``taskset -c 5 tclsh tests/replay_spec.tcl build/signoff/crossing/spec SCRATCH``. The replay runs ngspice or the command bench again in a copy of each run's folder, and stops on a run that prints other readings than the record. Post scripts are not timed. In the clone of commit 5f6a965 the replay took 562 s over the 384 runs.

A cell's characterisation seconds are its share of the runs at each corner's measured seconds a run.

.. list-table::
   :header-rows: 1

   * - Cell
     - Characterisation runs
     - Characterisation s on 2 cores
     - Spec bench runs
     - Spec s on one core
   * - lsup_x1
     - 54
     - 45
     - 117
     - 194
   * - lsdn_x1
     - 54
     - 45
     - 98
     - 70
   * - lsup_en_x1
     - 108
     - 91
     - 169
     - 298

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs per cell
     - Transients per run
     - s a run on one core, lsup_x1 / lsdn_x1 / lsup_en_x1
   * - contention
     - 42 (12 points and 30 samples)
     - 6
     - 1.70 / none / 1.92
   * - swing
     - 24
     - 1
     - 2.21 / 0.74 / 2.50
   * - devices
     - 8, or 12 for lsdn_x1
     - 1
     - 1.91 / 0.86 / 5.57
   * - kit comparison
     - 8, or 4 for lsdn_x1
     - 1
     - 2.97 / 2.09 / 4.17
   * - in-context
     - 1
     - 1
     - 15.5 / none / 23.7
   * - quiescent, with EN low as a bench of its own for lsup_en_x1
     - 24 each
     - 1
     - 0.47 / 0.23 / 0.55 and 0.58
   * - thresholds
     - 24
     - 1
     - none / 1.02 / none
   * - clamp
     - 24
     - 1
     - none / none / 0.34
   * - standby, and with EN low for lsup_en_x1
     - 2, and 4
     - 1
     - 0.64 / 0.28 / 0.62 and 4.14
   * - wells and rail band, no simulation
     - 4 each
     - 0
     - about 0.4

The contention searches are still the largest item, 152 s on one core, of which 60 of their 84 runs are the mismatch samples. The swing runs come next with 131 s.

Projection
----------

We project the library of ten cells, four of them sequential, and the routed block, from the per-cell figures above. Each cell adds its build, its characterisation at 45 s an arc, its spec benches at half their one-core seconds plus 12% for post scripts (the measured 314 s against 281 s), 17 s of the other sign-off checks (the sign-off run's 364 s less spec's 314 s, over three cells) and 27 s of unit tests. The counts of arcs, searches and bench runs of the cells to come are our estimates from the specification's rows, not measurements.

.. list-table::
   :header-rows: 1

   * - Item
     - What it is assumed to hold
     - s on 2 cores
   * - The three cells of today
     - measured above
     - 636
   * - lsup_x4
     - as lsup_x1
     - 200
   * - pass_x1
     - three arcs (A to Y, and EN to Y enabling and disabling), benches as lsdn_x1's without the thresholds
     - 221
   * - ulc_x1
     - five arcs (A to Y in three modes, S0 and S1 to Y), contention, swing and quiescent in each of three modes, device voltages in every mode and change of mode, the modes row
     - 586
   * - sync2_x1, rstsync_x1
     - two arcs each (CLK and RESET_B to the output), and 27 constraint searches a corner (setup and hold of each D edge and recovery and removal as 2 by 2 tables, three pulse widths), each one ngspice run of 6 transients at the contention runs' 1.8 s, benches as lsup_x1's without contention and in-context
     - 504
   * - sync2_lsup_x1, rstsync_lsup_x1
     - as above, with contention and in-context for the VDD input
     - 612
   * - The routed block
     - ORFS's own ihp-sg13g2 gcd through ``make finish`` took 225 s on 2 cores (``taskset -c 2,3``, NUM_CORES=2). We add 300 s for signoff's block checks, 20 s for our strap and level-crossing checks and 120 s for the one-track strap fault
     - 665
   * - Total
     -
     - 3,424, or 57 minutes

So the projection misses the 45 minutes by 12 minutes, while it stays within CI's 60. The row irid:budget:projection in signoff/pending keeps it open. These savings are known and not yet made.

- One ngspice run for each arc and transition, running its five loads one after another with ``alter``, would save the 0.3 s start of four runs in five, about 18% of characterisation or some 200 s of the projection. In a probe that we did not keep, ``alter`` of a PWL source with a vector of 1,404 values printed "alter: too many args." and ngspice went on with the old source and exited with 0, so such runs must check the input's edge times that they read.
- The swing decks could stop at their last reading, 30.02 ns, in place of 35 ns.
- The mismatch samples of the contention rows, all at tt and 25 °C, could search a narrower range of their own, one transient in six fewer.

Together they would take some 270 s off, to about 53 minutes. The block's figure is the least certain item and the first to replace with a measurement.

The contention study is not run in CI. On 3 cores at commit 975a153 its full sweep made 786 schematic-level ngspice runs in 199 s, and its run on the extracted cell made 228 runs in 116 s (Contention and standby study for lsup_x1, section Running the study).
