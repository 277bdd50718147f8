# irid-crossing

irid-crossing is a library of level-crossing row cells for IHP SG13G2. Its cells join the 1.2 V core supply (VDD) to 3.3 V logic (VDDH) and sit in sg13g2_stdcell rows on a double-height site, `DoubleSite` (0.48 by 7.56 um).

| Cell | Function | Input domain | Output domain | Status |
|---|---|---|---|---|
| lsup_x1 | Y = A | VDD | VDDH | drawn, checked in layout, characterised at tt and ss with power per rail |
| lsdn_x1 | Y = A | VDDH | VDD | drawn, checked in layout, characterised at tt and ss with power per rail |
| lsup_en_x1 | Y = A & EN, Y = 0 while EN is low whatever VDD does | A in VDD, EN in VDDH | VDDH | drawn, checked in layout, characterised at tt and ss with power per rail |

Cells still to come are listed in signoff/pending. The specification is doc/spec.rst.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds every view under build/: schematic netlists, layouts (GDS and LEF), extracted netlists, Liberty files and Verilog models |
| `make check` | Runs the unit tests and `signoff run signoff/crossing.toml`, prints signoff/pending and ends with a line `N passed, N failed` |

`make views` copies the built LEF, Liberty and Verilog files over the committed ones in lef/, lib/ and verilog/, after a change to a cell or to the characteriser. The Liberty files and Verilog models are written by char/characterise.tcl and char/verilog.tcl, and are never edited by hand.

char/ holds the characteriser and benches/ the benches of the specification's rows, which `signoff run` runs. doc/characterisation.rst describes both. `tclsh char/steps.tcl -corner tt` runs the characteriser's decks beside fine-step decks at every point and prints how far apart they are. With `-cells lsup_x1 -points "0.01 0.18 0.25 0.045 1.5 0.001" -reference tests/cases/char/fine_steps_tt.txt` it writes the fine readings that tests/unit/char_steps.test compares with, which must be written again after any change of lsup_x1. layout/ holds, beside the layout scripts, three checks of the built GDS. layout/well_spacing.py and layout/rail_band.py are rows of the sign-off run, and layout/ties.py is run on every cell by tests/unit/ties.test.

`tclsh tests/replay_spec.tcl build/signoff/crossing/spec SCRATCH`, pinned to one core, runs again every run that the last sign-off run's spec check recorded and prints the runs, transients and seconds of each bench, which doc/ci_budget.rst uses.

`make rail_pads` reruns layout/rail_pads.tcl, which reads the via pads that the ihp-sg13g2 platform's power grid puts on each rail from a trial floorplan, into tests/fixtures/rail_pads.txt. The rail band check reads that file, and tests/unit/rail_pads.test requires it to match the platform.

studies/ holds the design studies, whose drivers run ngspice outside `make check` and write only under build/. Their reports are in doc/studies/. The blocking circuit's study is one short run, which tests/unit/blocking.test repeats in `make check` to hold the recorded truth table.

## Adding a cell

A new cell is added in these places:

- Makefile: its name in `CELLS`.
- signoff/crossing.toml: its name in `[library] cells`, with its own [[bench]] entries (among them its well spacing and rail band measurements), [[rebuilt]] and [[fault]] entries.
- Device table: an xschem schematic and symbol in xschem/, its devices in tests/cases/schematic/CELL_devices.txt, and, for a cell with a level-up core, a row of sizes in the table of layout/lsup_core.tcl, which a short layout/CELL.tcl draws through `lsup::core`, and through `lsup::output` where the cell has the core's output inverter. A level-down cell has its row in layout/lsdn_core.tcl instead.
- char/cells.tcl: its ports, related rails, arcs with the levels that hold their other inputs, and leakage states, from which the characteriser writes its Liberty groups and the Verilog writer its model. An input on VDDH also needs its drive levels in a [[cell]] entry of signoff/crossing.toml, because signoff's logic check has no Liberty file at sf and fs to read them from.
- benches/: its decks, and its rows in signoff/crossing.limits.toml.
- Tests: its cases in tests/unit/ and tests/cases/.
- signoff/pending: its `irid:cell:` row goes, and a row comes for each of its figures not yet met.

## Sign-off

The project is judged by the `signoff` command, which comes with the machine. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, signoff/pending, with its reason. No release is made while that list holds a row.

## Tools

| Tool | Used for |
|---|---|
| signoff | Sign-off of DRC, LVS, extraction, LEF, abutment, models and the specification's rows |
| Magic 8.3 with the kit's tech file | Layout scripts, GDS and LEF |
| xschem | Schematics and their netlists |
| ngspice 45 | Characterisation, benches and studies |
| netgen, KLayout | Used by signoff for LVS and DRC |
| Python 3 with the klayout module | The well-spacing measurement, the rail band check, the tie check of every built cell and the kit cell's area in the kit comparison |
| OpenROAD | The trial floorplan that reads the platform's via pads on the rails |
| tclsh 8.6 with tcllib and tcltest | Characteriser, bench scripts, unit tests and study scripts |
| OpenSTA (`sta`) and Yosys | Unit tests that read the built Liberty files, compare the in-context bench's lookup with `report_dcalc`, and compare `report_power` with the per-rail power groups |
| Icarus Verilog (`iverilog`, `vvp`) | The unit test that simulates the written model of a cell with an enable through its supply states |

The IHP SG13G2 kit must be installed under `$PDK_ROOT/ihp-sg13g2`. `.ci/run` installs the Debian packages it needs (tcl, tcllib, make, patch, iverilog) and the klayout Python package where it is missing.
