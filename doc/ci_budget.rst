CI budget
=========

CI must end within 60 minutes on a machine that may have only 2 cores. We keep the budget in counted runs, because the machines are shared and a time is not stable, and we measure the seconds again whenever a step changes.

Measured steps
--------------

The figures below come from one run of each step in a fresh clone at commit bf03579, pinned to 2 cores with ``taskset -c 0,1`` on an 8-core machine, with an empty HOME. The package step was timed on its own on the same machine, where the packages were already installed.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Work
     - Seconds on 2 cores
   * - Packages
     - ``apt-get update`` and ``apt-get install`` in .ci/run
     - tcl, tcllib, make, patch
     - 6
   * - Views
     - ``make all``
     - 1 xschem netlist, 1 Magic layout, 1 ``signoff extract``
     - 3
   * - Unit tests
     - ``tclsh tests/run.tcl``
     - 169 tcltest cases in 5 files, with 17 small test layouts, 6 Magic runs, 3 xschem runs and a stand-in for ngspice
     - 18
   * - Sign-off
     - ``signoff run signoff/crossing.toml``
     - DRC of 1 cell and of the abutment array, LVS and extraction of 1 cell, 2 runs of the well-spacing bench, 2 planted faults
     - 54
   * - Total
     -
     -
     - 81

Within the sign-off run the kit's DRC of lsup_x1 took 35 s and the abutment array 49 s, side by side, and the two faults 3 s together. ``bash .ci/run`` in the same fresh clone before these steps, pinned to the same 2 cores, spent 67 s in ``make check``.

Runs to come
------------

The plan's estimate for the whole library is 60 minutes on 2 cores with no margin, of which characterisation at two corners takes 20 minutes (about 1,050 delay decks and 4 sequential cells with 20 searches of about 6 runs each) and the sign-off run 30 minutes. The contention study is not run in CI. On 3 cores at commit 975a153 its full sweep made 786 schematic-level ngspice runs in 199 s, 0.74 s per run, and its run on the extracted cell made 228 runs in 116 s, 1.51 s per run with two extracted cells in each deck (Contention and standby study for lsup_x1, section Running the study). The second figure is the nearer floor for the characteriser, whose decks hold one extracted cell. We add each step's run count and time here as it arrives, and look for repeated work once the total nears 50 minutes.
