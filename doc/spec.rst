irid-crossing specification
===========================

irid-crossing is a library of row cells for IHP SG13G2 that join a 1.2 V core to 3.3 V control and bias logic. Every cell sits on our own double-height site and drops into sg13g2_stdcell rows. The circuits follow A Nano-CMOS Based Universal Voltage Level Converter for Multi-VDD SoCs (chapters 3.2.1 to 3.2.5), re-sized for the kit's sg13_lv and sg13_hv devices. Figures in that document and in Design of a Low-power CMOS Level Shifter for Low-delay SoCs in Silterra 0.13 um CMOS Process come from other processes and are no pass marks.

Supplies
--------

.. list-table::
   :header-rows: 1

   * - Supply
     - Nominal
     - Range
     - Where it enters the cell
   * - VDD
     - 1.2 V
     - 1.08 to 1.32 V
     - Shared Metal1 rail at mid height
   * - VDDH
     - 3.3 V
     - 3.0 to 3.6 V
     - Two Metal3 bars of the cell's own, never a shared rail
   * - VSS
     - 0 V
     -
     - Shared Metal1 rails at the bottom and top edges

VDDH is always on. VDD may be switched off. Power-up is VDDH first, then VDD. A level-up latch may hold either state until its first input edge after VDD is up.

.. list-table::
   :header-rows: 1

   * - State
     - VDD
     - VDDH
     - Requirement
   * - Active
     - on
     - on
     - Every cell does what its Verilog model says
   * - Core off
     - 0 V
     - on
     - lsup_en_x1 with EN low holds Y at 0. rstsync_lsup_x1 asserts RST_SYNC_B. Every cell's standby leakage is published for both held states
   * - VDDH off
     - any
     - 0 V
     - Not supported

Device limits
-------------

The SG13G2 Process Specification gives one voltage limit for each MOS device, a largest VGS at the head of its section.

.. list-table::
   :header-rows: 1

   * - Device
     - Section
     - Largest VGS
   * - sg13_lv_nmos, sg13_lv_pmos
     - 2.1 NMOS, 2.2 PMOS (and 2.3 iNMOS)
     - 1.65 V at 125 °C
   * - sg13_hv_nmos
     - 2.4 HV-NMOS (and 2.6 HV-iNMOS)
     - 3.3 V "(Maximum)" at 27 °C for a gate length of at least 0.6 um
   * - sg13_hv_pmos
     - 2.5 HV-PMOS
     - 3.3 V "(Maximum)" at 27 °C for a gate length of at least 0.5 um

The Process Specification gives no largest VDS, VGD or VDB and no allowance for short peaks. Our device-voltage rows hold abs(VGD) and abs(VDS) to the same figure as abs(VGS), at every temperature, although sections 2.4 to 2.6 state theirs at 27 °C only.

An sg13_hv device whose gate sees VDDH has the lengths of sections 2.4 and 2.5. Thick-oxide devices shorter than that lie outside the lengths for which those sections give a limit, so we use them only where the gate sees VDD, and the short-gate row holds their gate to the top of VDD's range.

VDDH runs up to 3.6 V because the kit's IO library is characterised with its 3.3 V supply (IOVDD) at 3.6 V in its fast corner (sg13g2_io_fast_1p32V_3p6V_m40C), so a block that shares that supply brings 3.6 V to our cells. At VDDH 3.6 V a settled thick-oxide gate between VSS and VDDH (the loads, the keepers and the output inverter) sees 3.6 V, above the 3.3 V maximum of sections 2.4 and 2.5. We keep that corner, as the kit's IO library does, and the device-voltage row holds sg13_hv devices to 3.6 V rather than 3.3 V. The design review records this as finding R13.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Inputs
     - Outputs
     - Related supplies
     - Status
   * - lsup_x1
     - Y = A
     - A
     - Y
     - A to VDD, Y to VDDH
     - characterised
   * - lsdn_x1
     - Y = A
     - A
     - Y
     - A to VDDH, Y to VDD
     - characterised
   * - lsup_en_x1
     - Y = A & EN
     - A, EN
     - Y
     - A to VDD, EN and Y to VDDH
     - characterised
   * - sync2_lsup_x1
     - Q = D after two rising CLK edges
     - D, CLK, RESET_B
     - Q
     - D to VDD, the rest to VDDH
     - to come
   * - lsup_x4
     - Y = A, 4x output stage
     - A
     - Y
     - A to VDD, Y to VDDH
     - to come
   * - pass_x1
     - Y = A when EN, else Z
     - A, EN
     - Y (three-state)
     - all to VDDH
     - to come
   * - ulc_x1
     - mode by S0 and S1
     - A, S0, S1
     - Y (three-state)
     - S0, S1 and Y to VDDH, A by mode
     - to come
   * - sync2_x1
     - Q = D after two rising CLK edges
     - D, CLK, RESET_B
     - Q
     - all to VDDH
     - to come
   * - rstsync_x1
     - asynchronous assert, synchronous deassert
     - CLK, RST_B
     - RST_SYNC_B
     - all to VDDH
     - to come
   * - rstsync_lsup_x1
     - as rstsync_x1, RST_B read through a level-up core
     - CLK, RST_B
     - RST_SYNC_B
     - RST_B to VDD, the rest to VDDH
     - to come

Every cell also has VDD, VDDH and VSS. Cell names carry no kit prefix. Signal pins are on Metal1, and a LEF PIN holds only the pin's own shapes:

- A, EN and Y are each one Metal1 rectangle, clear of vias, that holds a Via1 landing on a Metal2 track (a multiple of 0.48 um from the cell's origin).
- VDDH is its two Metal3 bars.
- VDD and VSS are their Metal1 rails.

Every other shape of the cell, the rest of each pin's net included, is OBS. Magic writes the abstract with ``lef write -pinonly``, which makes each label's box the pin.

The double-height template
--------------------------

The site is ``DoubleSite``, class CORE, 0.48 by 7.56 um, symmetry X and Y. A cell is a whole number of sites wide, and its boundary is drawn on prBnd (189/4).

.. list-table::
   :header-rows: 1

   * - Feature
     - Layer
     - Place
   * - VSS rails
     - Metal1, 0.44 um wide
     - centred on y = 0 and 7.56 um, across the whole width
   * - VDD rail
     - Metal1, 0.44 um wide
     - centred on y = 3.78 um, across the whole width
   * - VDDH bars
     - Metal3, 0.20 um wide, not joined by metal inside the cell
     - centred on y = 2.94 and 4.62 um, stopping 0.20 um short of each side. A cell whose VDDH devices all sit in one half has only that half's bar
   * - Substrate ties
     - p+ Activ with one contact a site
     - under both VSS rails, across the whole width
   * - 1.2 V NWell band
     - NWell tied to VDD under the VDD rail
     - y = 1.75 to 5.81 um, from 0.24 um outside the left side
   * - VDDH island
     - NWell tied to VDDH by N+ ties inside it
     - in the cell's interior

A double row is VSS, VDD and VSS, as two kit rows (R0 below, MX above) give, so a cell may be flipped in X. A flip swaps the two VDDH bars. The two bars of a cell meet only through its VDDH NWell island, which joins them for extraction and LVS but is no supply path. A block must therefore strap both bars of every crossing cell, and it lays Metal3 VDDH straps on both tracks, 2.94 and 4.62 um above the bottom of every double row, because its power grid is laid before placement and any double row may receive a crossing cell. LVS cannot see a missing strap, so the block's own check requires every VDDH pin shape of every crossing instance to touch a strap. A block that uses the library sets its Metal3 tracks on a 0.42 um pitch from 0 with its core's bottom on a multiple of 7.56 um, so both tracks are tracks of every double row.

The spacing between a 1.2 V and a 3.3 V NWell is fixed at 1.80 um minimum (SG13G2 Layout Rules, NW.b1), measured from our layout with a kit neighbour's band included. A kit cell's well reaches 0.24 um past its side, so the island keeps at least 2.04 um from a side within the band's height. The cell's own band is on the side away from the island. Our measurement, layout/well_spacing.py, reports the spacing for every cell as a row of the sign-off run.

LVS sees one substrate node and the kit's latch-up rule (SG13G2 Layout Rules, LU.b) allows 20 um to a tie, so neither notices a rail whose substrate tie is missing while the other rail keeps its own. Our tie check, layout/ties.py, therefore traces each tie of a built GDS through its contacts and metal to the pin labels, leaving the substrate and the wells out of the trace. It requires a contacted substrate tie on VSS within 0.22 um of each rail's centre, an NWell tie on VDD in the band and one on VDDH in every island (an NWell that touches ThickGateOx). tests/unit/ties.test runs it on every built cell.

Thick-oxide devices are covered by ThickGateOx with the TGO rules' margins. Their diffusion keeps 0.71 um from the cell's sides and from the centre line of a VSS rail, which is half of TGO.e plus TGO.a and 0.01 um for Magic's rounding of the marker, so that a mirrored neighbour's ThickGateOx stays TGO.e away. Internal wiring is on Metal1 and Metal2, and Metal3 carries only the VDDH pin.

A block's power grid drops a via stack from Metal1 to TopMetal1 on every rail wherever a stripe crosses it, before any cell is placed, with pads on Metal2 to Metal5. Any shape of a cell on those layers near a rail would be shorted to the rail by whichever stripe it lands under, and neither the router nor DRC would see it. The rail bands are therefore kept free above Metal1. The table gives the largest pad that the ihp-sg13g2 platform's grid puts on a rail, read by layout/rail_pads.tcl from a trial floorplan of DoubleSite rows into tests/fixtures/rail_pads.txt. The pads on the VSS rails are the same about their centres.

.. list-table::
   :header-rows: 1

   * - Layer
     - Pad on the VDD rail (um)
     - Widest along the rail (um)
     - Spacing kept (um)
   * - Metal2
     - y = 3.635 to 3.925
     - 1.84
     - 0.21 (Mn.b)
   * - Metal3
     - y = 3.680 to 3.880
     - 1.93
     - 0.21 (Mn.b)
   * - Metal4
     - y = 3.635 to 3.925
     - 1.84
     - 0.21 (Mn.b)
   * - Metal5
     - y = 3.470 to 4.090
     - 1.93
     - 0.24 (Mn.e, the pad being wider than 0.39 um both ways)

No Metal2 to Metal5 shape of a cell comes within that spacing of the pad, nor within 0.21 um of a rail's band (y = -0.22 to 0.22, 3.56 to 4.00 and 7.34 to 7.78 um), with the cell as drawn and flipped. Our rail band check, layout/rail_band.py, measures it for every cell as a row of the sign-off run. So no metal joins the two VDDH bars, and signals cross the VDD rail on poly bridges, each a 0.20 or 0.30 um wide poly line with a contact and its Metal1 3.15 um above each VSS rail. A bridge stands where the VDD rail has no tie, in the gap between the wells or over the VDDH island. A 0.30 um bridge is about 4 squares of silicided poly at 7 ohm and two poly contacts at 15 ohm (SG13G2 Process Specification, sections 2.7 and 2.14), about 60 ohm, so it adds under 10 ps into 90 fF.

lsup_x1
-------

An lv inverter on VDD makes A_B from A, and an lv buffer makes A_BUF from A_B. Two sg13_hv_nmos pull-downs, gated by A_BUF and A_B, discharge the two sides N1 and N2 of a cross-coupled sg13_hv_pmos pair on VDDH. A pair of weak cross-coupled sg13_hv_nmos keepers holds the low side at VSS. An hv inverter on VDDH drives Y from N1, so Y = A. Its devices are split into two halves, one on each side of the VDD rail.

A drives only the input inverter, which has the sizes of the first stage of sg13g2_buf_1, so A is an ordinary 1.2 V input. The pull-downs take their gates from in-cell inverters for a reason beyond the pin's weight. A pull-down's overdrive is VDD less a thick-oxide threshold, so its speed depends on the last percent of its gate's swing. With A on MN1's gate, as drawn up to commit cac8a5b, a straight ramp reached that part at once and a kit driver slowly, so a Liberty made with ramps read 1.14 times fast with sg13g2_buf_1 driving into one buffer input. In-cell inverters give both gates the same sharp edges whatever drives A, and the in-context row holds each arc to its Liberty figure with kit drivers.

We chose this two-inverter stage over a three-inverter chain that also drives MN2 from a buffer. A one-off probe, not kept in the repository, on the extracted core of commit cac8a5b found the chain about 50 ps faster on the rise at tt, but it needs one more column in the 1.2 V band and so one more site. The other way out, a characterisation edge shaped like a kit driver's output, keeps A at 17 fF and lets the arc still move with the driver, so we did not take it.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - Drain, gate, source
     - W (um)
     - L (um)
     - Fingers
   * - MNI
     - sg13_lv_nmos
     - A_B, A, VSS
     - 0.55
     - 0.13
     - 1
   * - MPI
     - sg13_lv_pmos
     - A_B, A, VDD
     - 0.84
     - 0.13
     - 1
   * - MNB
     - sg13_lv_nmos
     - A_BUF, A_B, VSS
     - 1.48
     - 0.13
     - 2
   * - MPB
     - sg13_lv_pmos
     - A_BUF, A_B, VDD
     - 2.24
     - 0.13
     - 2
   * - MN1, MN2
     - sg13_hv_nmos
     - N1, A_BUF, VSS and N2, A_B, VSS
     - 6.0
     - 0.45
     - 3
   * - MP1, MP2
     - sg13_hv_pmos
     - N1, N2, VDDH and N2, N1, VDDH
     - 0.3
     - 0.6
     - 1
   * - MK1, MK2
     - sg13_hv_nmos
     - N1, N2, VSS and N2, N1, VSS
     - 0.3
     - 1.0
     - 1
   * - MNO
     - sg13_hv_nmos
     - Y, N1, VSS
     - 1.76
     - 0.6
     - 4
   * - MPO
     - sg13_hv_pmos
     - Y, N1, VDDH
     - 2.0
     - 0.5
     - 2

The pull-downs only see VDD on their gates while the PMOS they fight see VDDH, so they are wide. The sizes were chosen in the Contention and standby study for lsup_x1 (sections Chosen sizes and Extracted cell). The keepers are there because, with VDD off, nothing else drives the low side of the latch. Without them that node drifts up and half opens the output NMOS. The study's standby probe reads the cell without keepers at 0.84 pA from VDDH at tt and 25 °C, inside the standby limit, and at 8.2 uA at sf and 25 °C, where the node settles at 0.80 V (section Standby). A standby figure at tt alone would therefore pass a cell that has lost its keepers, so the standby row also reads sf at 25 °C against the same limit. With the keepers the probe reads 2.1 pA there. The standby bench of the sign-off run also refuses such a cell at tt, because its low node is still moving at 10 ms.

The cell is 26 sites wide (12.48 by 7.56 um). layout/lsup_x1.tcl draws it through the shared level-up core in layout/lsup_core.tcl, whose size table holds the sizes above. From left to right the core holds the input stage in the 1.2 V band (the input inverter above the VDD rail beside MN2, the buffer below it beside MN1), the pull-downs, the VDDH island with the loads and the output PMOS, and the keepers and output NMOS in the strips below and above the island. Four signals cross the VDD rail, all on poly. A_B runs from MN2's gate bar down to the buffer's gates, right of the band's tie. N1 crosses between the pull-downs and the island, and N2 and Y cross at the island's right edge. The band ends at x = 2.23 um and the island spans x = 6.26 to 10.17 um, so by hand the island lies 4.03 um from the own band, 6.02 um from a left neighbour's reach and 2.07 um from a right neighbour's. The well-spacing measurement reports the same three figures for the built GDS.

The three cells kept their widths when their Metal2 left the rail bands, at commit 3c8a910. Their Liberty from ``make`` at that commit moved little against the committed Liberty of commit cd22d8d, over every point of the tables at tt and ss. lsdn_x1's A lost its Metal2 run across the rail.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width
     - Delays
     - Transitions
     - Input capacitance
   * - lsup_x1
     - 26 sites, unchanged
     - -0.8% to +0.5%
     - 0% to +2.5%
     - A +0.1%
   * - lsup_en_x1
     - 36 sites, unchanged
     - -0.7% to +1.2%, and +16% (17.8 to 20.7 ps) for EN rising at 1.5 ns and 1 fF at tt
     - -0.1% to +3.1%
     - A +0.3%, EN -2.1% to -2.2%
   * - lsdn_x1
     - 17 sites, unchanged
     - -1.4% to +0.9%
     - -0.8% to +2.2%
     - A -6%

lsup_en_x1
----------

lsup_en_x1 is lsup_x1 with a blocking enable, so Y = A & EN. EN is active high and belongs to VDDH. An sg13_hv_nmos footer gated by EN sits in series with each pull-down, and an sg13_hv_pmos clamp from VDDH to N1, also gated by EN, sets the latch to the state with Y = 0 while EN is low. Because both footers are then off, nothing fights the clamp, and Y stays at 0 whatever A and VDD do. It is the cell for a core signal whose VDDH loads must see a defined 0 while the core is switched off.

The devices of lsup_x1 keep their sizes except the pull-downs, which are 8 um wide against 6 um, because each leg is now a stack of two devices. Only the devices that differ are listed.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - Drain, gate, source
     - W (um)
     - L (um)
     - Fingers
   * - MN1, MN2
     - sg13_hv_nmos
     - N1, A_BUF, F1 and N2, A_B, F2
     - 8.0
     - 0.45
     - 4
   * - MF1, MF2
     - sg13_hv_nmos
     - F1, EN, VSS and F2, EN, VSS
     - 6.0
     - 0.6
     - 3
   * - MC
     - sg13_hv_pmos
     - N1, EN, VDDH
     - 1.0
     - 0.5
     - 1

The footers and the clamp have VDDH on their gates, so they take the lengths of sections 2.4 and 2.5 of the SG13G2 Process Specification. The footer widths and the wider pull-downs were chosen in the Contention and standby study (section Stacked legs of lsup_en_x1). EN weighs about 37 fF at tt, mostly the footers' gates, so it wants a driver of its own.

The cell is 36 sites wide (17.28 by 7.56 um). layout/lsup_en_x1.tcl draws it through the shared level-up core, whose size table has a row for it. Each footer shares diffusion with its pull-down, with the footer node contacted and joined on Metal2, and the clamp sits at the left of the island beside MP1, with which it shares N1's column. EN is poly. The lower footers' gate bar carries it up across the VDD rail to the upper footers' bar, and down past the footers' end along the cross row to the clamp's gate. Its pin is a Metal1 bar on the lower footers' gate pad.

lsdn_x1
-------

lsdn_x1 converts a VDDH signal down to VDD, so Y = A. An hv inverter on VDDH makes A_B from A. Two sg13_hv_nmos pull-downs, gated by A and A_B, discharge the two sides N1 and N2 of a cross-coupled sg13_lv_pmos pair on VDD, and an lv inverter drives Y from N1. The pull-downs have VDDH on their gates and at most VDD on their drains, so they win easily against the 1.2 V loads and the cell has no contention problem.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - Drain, gate, source
     - W (um)
     - L (um)
     - Fingers
   * - MPI
     - sg13_hv_pmos
     - A_B, A, VDDH
     - 1.0
     - 0.5
     - 1
   * - MNI
     - sg13_hv_nmos
     - A_B, A, VSS
     - 1.0
     - 0.6
     - 1
   * - MN1, MN2
     - sg13_hv_nmos
     - N1, A, VSS and N2, A_B, VSS
     - 1.0
     - 0.6
     - 1
   * - MP1, MP2
     - sg13_lv_pmos
     - N1, N2, VDD and N2, N1, VDD
     - 0.6
     - 0.13
     - 1
   * - MPO
     - sg13_lv_pmos
     - Y, N1, VDD
     - 1.12
     - 0.13
     - 1
   * - MNO
     - sg13_lv_nmos
     - Y, N1, VSS
     - 0.74
     - 0.13
     - 1

The input threshold is set less by the inverter than by MN1 against MP1, because MN1 takes A directly and pulls N1, and so Y, before the latch flips. With 0.3 um loads, as first drawn at commit 13ca2d3, the threshold sat near 1.36 V at tt, so a slow input ramp crossed it well before the 50% point of VDDH, and the characteriser stopped on a negative rise delay at 1.5 ns and 1 fF. The 0.6 um loads move it towards half of VDDH. In the sign-off run of ``make check`` at commit 919f334 the highest input read as 0 is at least 1.17 V and the lowest read as 1 at most 1.61 V, over every corner, temperature and VDDH of the rows.

With VDD at 0 V the loads and the output inverter have no supply, so nothing is held, and the only path from VDDH is the input inverter. The cell is therefore safe to leave with A driven while the core is off, and it has no keepers.

The cell is 17 sites wide (8.16 by 7.56 um). layout/lsdn_x1.tcl draws it through layout/lsdn_core.tcl, whose size table holds the sizes above. The VDDH island with MPI is on A's side, 2.04 um from the left side, and the 1.2 V band is on Y's side, 1.80 um beyond the island, so the cell's well spacing sits exactly at the limit. The thick-oxide NMOS lie in one row below the island, the loads with horizontal gates in the lower half of the band and the output inverter in its upper half. MPI is the cell's only VDDH device, so the cell has one VDDH bar, at 4.62 um. A reaches MPI's gate on poly, which runs down from the island across the VDD rail to A's poly bar over the pull-downs. A_B crosses on a poly bridge right of MPI, and N1 on one in the gap between the island and the band, where the rail has no tie.

Rules for cells to come
-----------------------

These cells are not built yet. Their designs must keep to the rules below, which come from the reviews of the plan.

- lsup_x4 has the same keepers as lsup_x1.
- ulc_x1 uses sg13_hv devices for the up path's input inverter and for the down path's output inverter. A change of mode may pass through another code for a moment, or leave a load charged to 3.3 V on the down path's output, and either would put more than the 1.65 V of the SG13G2 Process Specification (sections 2.1 and 2.2) on thin oxide.
- rstsync_lsup_x1 has a core with a defined core-off state, in which it reads RST_B as asserted, so RST_SYNC_B falls when VDD is switched off.
- ulc_x1 takes its select codes from table 3.2 of A Nano-CMOS Based Universal Voltage Level Converter for Multi-VDD SoCs: 00 blocks, 01 passes, 10 converts down and 11 converts up (S0 first). The thesis's sections 4.1.2, 4.1.4 and 6.1.4 give other codes for pass and level down, which the Blocking circuit truth table study records.

Limits
------

Each row holds at every corner, on the extracted netlist, unless it says otherwise.

.. list-table::
   :header-rows: 1

   * - Row
     - Cells
     - Figure
     - Limit
   * - Swing into 10, 45 and 90 fF
     - every cell with an output
     - V_OH and V_OL as shares of the output rail, 5 ns after the input edge
     - V_OH at least 0.99, V_OL at most 0.01
   * - Quiescent current
     - every cell
     - VDDH and VDD current with VDD up and each input held high and low, and with EN low for lsup_en_x1
     - at most 1 uA
   * - Contention margin
     - every lsup core
     - lowest VDD that still converts, with VDDH at 3.6 V
     - at most 0.90 V, stretch 0.75 V
   * - Input thresholds
     - lsdn_x1
     - highest input read as 0 and lowest read as 1 on a slow ramp of A up and down, Y being read as 0 at most 0.1 of VDD and as 1 at least 0.9 of VDD in both directions
     - at least 0.8 V and at most 2.0 V
   * - Standby leakage
     - every cell
     - VDDH current with VDD at 0 V, read once the node voltages have settled after a transient power-down from each held state
     - at most 1 nA at tt and at sf, both at 25 °C. lsup_en_x1 below lsup_x1's lower held state at every corner
   * - Clamp
     - lsup_en_x1
     - Y 1 us after VDD falls, from Y high with VDD up, then EN low, then VDD off
     - at most 0.01 of VDDH
   * - Core-off reset
     - rstsync_lsup_x1
     - RST_SYNC_B after VDD falls, from RST_B and RST_SYNC_B high with CLK stopped
     - at most 0.01 of VDDH, at every corner and temperature
   * - Device voltages
     - every cell, in every mode and power state, and in every change of mode with S0 first and with S1 first
     - largest abs(VGS), abs(VGD) and abs(VDS) per device class, in settled states
     - at most 1.65 V on sg13_lv devices (SG13G2 Process Specification, sections 2.1 and 2.2) and at most 3.6 V on sg13_hv devices (sections 2.4 and 2.5 give 3.3 V, see Device limits)
   * - Short thick-oxide gates
     - every cell
     - largest abs(VGS) on an sg13_hv NMOS shorter than 0.6 um or PMOS shorter than 0.5 um, in the same states
     - at most 1.32 V, the top of VDD's range (SG13G2 Process Specification, sections 2.4 and 2.5 give no limit at these lengths)
   * - Modes
     - ulc_x1
     - output level per mode against the Verilog model, and VDDH current with A held
     - as the mode table
   * - Well spacing
     - every cell
     - nearest distance between a 1.2 V and a 3.3 V NWell, a neighbour's reach included
     - at least 1.80 um
   * - Level crossings
     - the demo block
     - each net's driver rail against each load pin's related_power_pin and input_signal_level
     - no mismatch
   * - Rail band
     - every cell
     - least clearance of a Metal2 to Metal5 shape, beyond that layer's spacing, to a rail's band or to the largest via pad the platform's power grid puts on that rail, with the cell as drawn and flipped
     - at least 0 um
   * - Stripe clearance
     - the demo block
     - one instance of each row cell placed under a VDD stripe, with the block's LVS
     - VDD, VSS and VDDH kept apart
   * - VDDH straps
     - the demo block
     - VDDH straps on both tracks of every double row, and VDDH pin shapes of crossing instances that touch no strap
     - none untouched, and a block with only the 2.94 um track laid fails
   * - In-context delay
     - every cell with a VDD input
     - each arc's delay with the kit's sg13g2_buf_1 and sg13g2_buf_4 driving the VDD input, into one sg13g2_buf_1 input (2.45 fF) and 45 fF, over the typical Liberty's delay at the slew measured on the input and that load, at tt
     - between 0.95 and 1.05
   * - Kit comparison
     - every cell
     - area, delay, power and, for a cell with a latch, the latch-node peak beside the kit's nearest cell in the same run
     - goals, not limits

The functional rows also sweep temperature over -40, 25 and 125 °C and VDDH over 3.0 and 3.6 V. Mismatch has rows of its own with 30 samples at tt and 25 °C, with fixed seeds. The contention margin's mismatch row keeps VDDH at 3.6 V, as the figure is defined there.

A cell converts at a given VDD when Y, read 20 ns after each edge of A, is at least 90% of VDDH after a rising edge and at most 10% of VDDH after a falling edge, from either latch state at the start. The read window is part of the definition, because the Contention and standby study for lsup_x1 finds the lowest converting VDD up to 60 mV apart between windows of 5 ns and 100 ns (section Window).

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - VDDH
     - Temperature
   * - tt
     - tt
     - 1.20 V
     - 3.30 V
     - 25 °C
   * - ss
     - ss
     - 1.08 V
     - 3.00 V
     - 125 °C
   * - sf
     - sf
     - 1.08 V
     - 3.30 V
     - 25 °C
   * - fs
     - fs
     - 1.08 V
     - 3.30 V
     - 25 °C

tt and ss have Liberty files. sf and fs need none, and every row runs at all four corners unless it names fewer. The standby row reads tt and sf only.

The Liberty ss corner is hot, but the worst point for contention is cold. The Contention and standby study for lsup_x1 finds the lowest converting VDD highest at ss and -40 °C for every candidate, with sf at -40 °C within 20 mV of it (section Lowest VDD that converts). The functional rows reach that point through their temperature sweep.
