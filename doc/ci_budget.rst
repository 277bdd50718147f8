CI budget
=========

CI must end within 60 minutes on a machine that may have only 2 cores. We keep the budget in counted runs, because the machines are shared and a time is not stable, and we measure the seconds again whenever a step changes.

Measured steps
--------------

The figures below come from one run of ``bash .ci/run`` in a fresh clone at commit 2b9d22a, pinned to 2 cores with ``taskset -c 0,1`` on an 8-core machine, with an empty HOME, in which ``make check`` took 610 s. The unit tests were timed again on their own in the same clone on the same cores.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Work
     - Seconds on 2 cores
   * - Characterisation
     - ``make liberty``, within ``make all``
     - 54 ngspice runs, 27 a corner, on 2 workers
     - 146 (5.31 s a run at tt, 5.50 s at ss)
   * - Unit tests
     - ``tclsh tests/run.tcl``
     - 547 tcltest cases in 19 files, with test layouts, Magic and xschem runs, stand-ins for ngspice, cases that run ngspice on the extracted cell and on stand-in cells, the tie check on the built GDS and on edited copies of it, and OpenSTA and Yosys runs on the built Liberty files
     - 56
   * - Sign-off
     - ``signoff run signoff/crossing.toml``
     - DRC, LVS and extraction of 1 cell, the abutment array, logic, Liberty and arcs at tt and ss, 113 bench runs over four corners, 5 planted faults
     - the rest of ``make check``

Within the sign-off run, each check's time as signoff printed it was 357 s for spec, 55 s for abutment, 46 s for arcs, 46 s for logic, 39 s for DRC and 37 s for the faults. The checks run side by side, so these add up to more than the run.

The spec check's 113 bench runs are 42 contention searches (12 points and 30 mismatch samples, each search 7 or 8 transients in one ngspice process), 24 swing runs, 24 quiescent runs, 8 device-voltage runs, 8 kit-comparison runs (four corners at their own VDDH and again at 3.6 V for the latch-node peaks), 4 well-spacing measurements, 2 standby runs and 1 in-context run at tt with eight cells in one deck. The contention searches are the largest share, at about 6 s each on one core. The in-context run took 27 s in ``signoff sim`` on 8 cores at commit c12aa41, signoff's own work included.

Runs to come
------------

The plan's estimate for the whole library is 60 minutes on 2 cores with no margin, of which characterisation at two corners takes 20 minutes (about 1,050 delay decks and 4 sequential cells with 20 searches of about 6 runs each) and the sign-off run 30 minutes. The contention study is not run in CI. On 3 cores at commit 975a153 its full sweep made 786 schematic-level ngspice runs in 199 s, 0.74 s per run, and its run on the extracted cell made 228 runs in 116 s, 1.51 s per run with two extracted cells in each deck (Contention and standby study for lsup_x1, section Running the study). The characteriser's 5.3 to 5.5 s a run on 2 workers at commit 2b9d22a (4.4 to 5.8 s at bda57ed) is the measured figure for the combinational delay decks that the other cells will add. It was 2.1 to 2.4 s before the table's first transition moved from 20 to 10 ps, which shortens the time step of the fastest decks, and before the input stage added devices. We add each step's run count and time here as it arrives, and look for repeated work once the total nears 50 minutes.

lsup_en_x1's benches add 161 runs to the spec check: 24 each for swing, quiescent current with EN high, quiescent current with EN low and the clamp, 12 contention searches and 30 mismatch samples, 8 device-voltage runs, 8 kit-comparison runs, 4 enable-low standby runs (each beside lsup_x1 in one deck), 2 standby runs and 1 in-context run. Timed one bench at a time with ``signoff sim -j 1 ... --corner tt --samples 0`` at commit ab1a5c6 on an 8-core machine shared with other work, the tt corner's runs took 138 s: 44 s for the 6 swing runs, 32 s for the 3 contention searches, 17 s for the 2 device-voltage runs (each a 1 s transient), 10 s for the 2 kit-comparison runs, 9 s for the enable-low standby run (a 3 s transient), 8 s and 7 s for the two sets of 6 quiescent runs, 7 s for the 6 clamp runs and 4 s for the standby run. The four corners and the mismatch samples come to about 15 minutes of one core by that count, which has not yet been measured in a whole sign-off run.
