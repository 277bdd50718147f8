CI budget
=========

CI must end within 60 minutes on a machine that may have only 2 cores. We keep the budget in counted runs, because the machines are shared and a time is not stable, and we measure the seconds again whenever a step changes.

Measured steps
--------------

The figures below come from one run of ``bash .ci/run`` in a fresh clone at commit b4a2c6b, pinned to 2 cores with ``taskset -c 0,1`` on an 8-core machine, with an empty HOME, in which ``make check`` took 957 s and the whole of ``.ci/run`` 16 min 1 s. The unit tests were timed again on their own in the same clone on the same cores.

The same run at commit 99099ef took 1,710 s for ``make check``. The characteriser and its decks did not change between the two commits, yet its seconds per run fell from 5.57 to 3.48 at tt, so we take most of that difference to be the shared machine's load rather than the work. We did not measure the load. The counts below are the stable part of the budget.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Work
     - Seconds on 2 cores
   * - Characterisation
     - ``make liberty``, within ``make all``
     - 216 ngspice runs, 108 a corner (25 delay decks for each of the four arcs and 8 leakage states), on 2 workers
     - 350 (3.48 s a run at tt, 2.99 s at ss)
   * - Unit tests
     - ``tclsh tests/run.tcl``
     - 830 tcltest cases in 27 files, with test layouts, Magic and xschem runs, stand-ins for ngspice, cases that run ngspice on the extracted cells and on stand-in cells, the tie check on the built GDS and on edited copies of it, the rail band check on drawn cases, three OpenROAD runs of the rail pads' trial floorplan, OpenSTA and Yosys runs on the built Liberty files, an Icarus Verilog run of a written model and the blocking circuit's study deck
     - 72
   * - Sign-off
     - ``signoff run signoff/crossing.toml``
     - DRC, LVS and extraction of 3 cells, the abutment array, logic, Liberty and arcs at tt and ss, 384 bench runs over four corners, 7 planted faults
     - the rest of ``make check``

Within the sign-off run, each check's time as signoff printed it was 494 s for spec, 44 s for logic, 40 s for the faults, 38 s for arcs, 25 s for abutment and 14 s for DRC. The checks run side by side, so these add up to more than the run.

The spec check's 372 bench runs are 84 contention searches (lsup_x1 and lsup_en_x1, each 12 points and 30 mismatch samples, each search 7 or 8 transients in one ngspice process), 72 swing runs, 96 quiescent runs (lsup_en_x1 with EN high and low), 24 input-threshold runs, 24 clamp runs, 28 device-voltage runs, 20 kit-comparison runs, 12 well-spacing measurements, 12 rail band measurements, 6 standby runs, 4 enable-low standby runs and 2 in-context runs at tt. The contention searches are still the largest share. lsup_en_x1's benches came to 138 s for the tt corner's runs when timed one bench at a time with ``signoff sim -j 1 ... --corner tt --samples 0`` at commit ab1a5c6 on the shared 8-core machine.

Runs to come
------------

The plan's estimate for the whole library is 60 minutes on 2 cores with no margin, of which characterisation at two corners takes 20 minutes (about 1,050 delay decks and 4 sequential cells with 20 searches of about 6 runs each) and the sign-off run 30 minutes. The contention study is not run in CI. On 3 cores at commit 975a153 its full sweep made 786 schematic-level ngspice runs in 199 s, 0.74 s per run, and its run on the extracted cell made 228 runs in 116 s, 1.51 s per run with two extracted cells in each deck (Contention and standby study for lsup_x1, section Running the study). The characteriser's 5.6 to 6.1 s a run on 2 workers at commit 99099ef (5.3 to 5.5 s at 2b9d22a with lsup_x1 alone, and 3.0 to 3.5 s at b4a2c6b) is the measured figure for the combinational delay decks that the other cells will add. It was 2.1 to 2.4 s before the table's first transition moved from 20 to 10 ps, which shortens the time step of the fastest decks, and before the input stage added devices. We add each step's run count and time here as it arrives, and look for repeated work once the total nears 50 minutes.

With three of the ten cells built, ``make check`` took 28.5 minutes on 2 cores at commit 99099ef and 16 minutes at commit b4a2c6b, on the same kind of machine. The two cells added at commit 99099ef cost about 275 s of the spec check and about 240 s of characterisation each in the slower run, so seven more cells at that rate would take CI past 60 minutes. The next cells must therefore come with counted savings. The largest single item is the contention mismatch rows, whose 60 searches are five sevenths of the contention work and run at tt only.
