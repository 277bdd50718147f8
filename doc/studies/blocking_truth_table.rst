Blocking circuit truth table
============================

Design
------

The blocking circuit of A Nano-CMOS Based Universal Voltage Level Converter for Multi-VDD SoCs (section 3.2.3, figure 3.5) is a transmission gate between the input A and the output Y, whose two gates are driven by a control g and by an inverter that makes gb from g. We take the names g and gb from the thesis's pass circuit (section 3.2.4). Every device is an sg13_hv device on VDDH, so the circuit passes levels from 0 V to VDDH.

======  ====================  =======================
Port    Direction             Level
======  ====================  =======================
g       input                 VSS or VDDH
A       input                 0 V to VDDH
Y       output, three-state   A's level when driven
VDDH    supply                3.3 V
VSS     ground                0 V
======  ====================  =======================

Our copy of the thesis is text only, and of figure 3.5 it holds the caption but not the drawing. Section 3.2.3 says that the circuit is a transmission gate and an inverter but not which gate of the transmission gate g drives. We therefore simulate both wirings.

- g on the PMOS. MPT takes g and MNT takes gb. Table 3.1's control column is gb, and its rows with gb at 0 give Z, which only this wiring can do.
- g on the NMOS. MNT takes g and MPT takes gb. This is how section 3.2.4 drives the pass circuit, which passes "when the signal at g is high (1) and that at gb is low (0)".

Every gate in the circuit swings between VSS and VDDH, so every device has the shortest length that the SG13G2 Process Specification allows with VDDH on the gate (sections 2.4 HV-NMOS and 2.5 HV-PMOS). The thesis sizes every NMOS at W/L 4 and every PMOS twice as wide (section 4.1), and we keep those ratios.

======  =============  ====================  =======  ======  ==
Device  Model          Drain, gate, source   W (um)   L (um)  ng
======  =============  ====================  =======  ======  ==
MPI     sg13_hv_pmos   gb, g, VDDH           4.8      0.5     1
MNI     sg13_hv_nmos   gb, g, VSS            2.4      0.6     1
MPT     sg13_hv_pmos   Y, g or gb, A         4.8      0.5     1
MNT     sg13_hv_nmos   Y, gb or g, A         2.4      0.6     1
======  =============  ====================  =======  ======  ==

The PMOS bodies are on VDDH and the NMOS bodies on VSS. These sizes are the study's own. pass_x1 settles its sizes in its own issue.

Method
------

The deck ``studies/blocking/blocking.cir`` holds both wirings as subcircuits, and ``studies/blocking/table.tcl`` adds one copy of the circuit for each case and pull. The kit's sg13_hv models are at tt and the temperature is 25 °C. VDDH is 3.3 V, g is at 0 V or VDDH, and A is at 0 V, 1.2 V (the core's VDD level, as in ulc_x1's pass mode) or VDDH. One DC operating point solves every copy at once in a single ngspice run.

Each case has two copies, one with Y pulled to VSS and one with Y pulled to VDDH, each through 100 Mohm. The script classifies the case from the two readings.

- Y is driven when the two copies agree within 1% of VDDH, and its level is their mean.
- Y is high impedance when the copy pulled to VSS is within 1% of VDDH above VSS and the copy pulled to VDDH is within 1% of VDDH below it.
- Anything else stops the script with the case's name. So does a gb that is not within 1% of VDDH of a rail.

The script reads the run log with the project's parser, which stops on an ngspice error line and on a missing, repeated or garbled reading.

Results
-------

Made by ``tclsh studies/blocking/table.tcl``. A and Y are in V, and g and gb are logic levels on VDDH.

========  =  ==  =====  =====
g drives  g  gb  A (V)  Y (V)
========  =  ==  =====  =====
NMOS      0  1   0.000  Z
NMOS      0  1   1.200  Z
NMOS      0  1   3.300  Z
NMOS      1  0   0.000  0.000
NMOS      1  0   1.200  1.200
NMOS      1  0   3.300  3.300
PMOS      0  1   0.000  0.000
PMOS      0  1   1.200  1.200
PMOS      0  1   3.300  3.300
PMOS      1  0   0.000  Z
PMOS      1  0   1.200  Z
PMOS      1  0   3.300  Z
========  =  ==  =====  =====

- In both wirings the circuit is a three-state transmission gate. Y is either at A's level or high impedance, and it is never driven to a level of its own.
- With g on the PMOS, Y = A when g is 0 and Y is Z when g is 1. With g on the NMOS the enable is the other way round.
- Where Y is driven, the two copies read within 0.05 mV of each other and of A. Where Y is high impedance, each copy is within 0.11 mV of its pull's rail, which is about 1 pA of leakage through 100 Mohm. Both are far inside the 1% thresholds.
- A 1.2 V input passes unchanged, so the circuit carries a core-level signal as well as a VDDH one.

pass_x1 (Y = A when EN is high, else Z) is the wiring with g on the NMOS, with EN in the place of g.

Beside table 3.1
~~~~~~~~~~~~~~~~

Table 3.1 lists the output by gb and a logic input. The two right-hand columns are our rows with A at 0 V and at VDDH.

==  =====  =========  ===========  ===========
gb  Input  Table 3.1  g on PMOS    g on NMOS
==  =====  =========  ===========  ===========
0   0      Z          Z            0
0   1      Z          Z            1
1   0      0          0            Z
1   1      0          1            Z
==  =====  =========  ===========  ===========

Where table 3.1 is not self-consistent
--------------------------------------

- Its output never follows the input. Section 3.2.3 calls the circuit a tri-state buffer that is high impedance when "not enabled", so in its enabled rows it must pass the input. Table 3.1 has no row in which a 1 reaches the output, so it describes no enabled state at all.
- The row with gb at 1 and input 1 gives a driven 0. The only path from Y in the circuit is the transmission gate to A, with no device from Y to VSS, so a driven Y can only be at A's level. No wiring of the drawn devices gives that row.
- With g on the PMOS the other three rows hold, and changing the last row's output from 0 to 1 makes the table true.
- With g on the NMOS, as the thesis drives the pass circuit, no row of table 3.1 holds. Its Z rows would pass the input and its driven rows would be Z.

Select codes
------------

The thesis disagrees with itself on which code of s0 and s1 selects pass and which selects level down.

Table 3.2 gives the codes as follows.

==  ==  =====================
s0  s1  Type of operation
==  ==  =====================
0   0   Blocking operation
0   1   Passing operation
1   0   Level down conversion
1   1   Level up conversion
==  ==  =====================

The text of chapters 4 and 6 says otherwise in several places.

- Section 4.1.2 gives level down for s0 at 0 and s1 at 1, "if s0 is maintained low and s1 is high then the output of ULC is the output of level down converting circuit".
- Section 4.1.4 gives pass for s0 at 1 and s1 at 0, "ULC can be made to work as a passing circuit when control signal s1 is low and s0 is high".
- Section 4.2.1 agrees with sections 4.1.2 and 4.1.4. It keeps "s0 as low (0V) and s1 as high (1.2V)" for the level-down analysis, and for the pass circuit's analysis it has "s0 is high and s1 is kept low".
- Section 6.1.2 gives level down for s0 at 1 and s1 at 0, "if s0 is maintained high and s1 is low then the output of ULC is the output of level down converting circuit". This agrees with table 3.2.
- Section 6.1.4 gives pass for the same code, s0 at 1 and s1 at 0, "when control signals1 is low and s0 is high" (sic). So chapter 6 selects two modes with one code.

Every chapter agrees with table 3.2 on blocking (both low) and level up (both high). Chapter 4 consistently swaps pass and level down against the table. Chapter 6 agrees with the table on level down and with chapter 4 on pass. The multiplexer's drawings (figures 3.7 to 3.9) would settle it, but our copy does not show them either.

The plan follows table 3.2, so ulc_x1 blocks at 00, passes at 01, converts down at 10 and converts up at 11 (s0 first). Table 3.2 is the one place in the thesis that gives all four codes together.

What was not simulated
----------------------

The study is a DC truth table of the schematic at one point. It does not cover the following.

- Other corners and temperatures, and VDDH at the ends of its 3.0 to 3.6 V range.
- Transients. Switching g, with its charge injection and coupling onto a high-impedance Y, delay and on-resistance are not measured.
- Layout and extracted parasitics, and leakage in the high-impedance state as a figure of its own.
- The circuit inside ulc_x1, where the multiplexer and the signal on g come from figures that our copy does not show.
- Figure 3.5's drawing itself, for the reason given under Design.

Running the study
-----------------

``tclsh studies/blocking/table.tcl`` makes one ngspice run with fixed settings, in about 0.6 s. It needs ``PDK_ROOT`` set and ngspice on the path, writes only in its own run folder ``build/blocking/table-PID`` (or under ``DIR/blocking`` with ``-build DIR``) and prints the folder's name first. ``-log FILE`` classifies a kept run log without running ngspice.

``tclsh tests/unit/blocking.test`` checks the classifier on a kept log of a real run (``tests/cases/blocking/table.log``) just past each threshold, in both orders of the two copies, and with garbled, empty and missing readings. Its last case runs the deck and requires the table above.
