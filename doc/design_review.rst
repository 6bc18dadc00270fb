.. ==========================================================================
   doc/design_review.rst  Design review findings and their tests
   ==========================================================================

Olive design review
===================

The row template, the bias tap, the bias sets and the testbenches of the library were examined for
faults in ordinary operation, in limits and mode changes, and in budgets. Each finding below gives
the failing case, its severity, the fix taken into the design and the test or run that holds the
fix. The figures of a failing case come from the review's own runs of the PDK's DRC decks,
ngspice models and OpenROAD. Those runs are not part of the repository and were not repeated
here. The test in the same row is the one that shows the case in the project, and a row says
where that test is not written yet. Where a figure depends on the template, findings 1 to 8 use
the earlier 16-track template and finding 9 uses the 12-track template that replaced it. Findings
17 onward use the 10-track template of the Olive row template, and findings 17 and 22 compare it
with the 12-track template.

1. Tests and parts
------------------

The tests and runs that hold a finding today are listed below. Every other test named in the
finding tables is not written yet.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test or run
     - What it checks
   * - ``tests/test_template.py``
     - Recomputes every template number from the rule table (strip, nBuLay foot, bands, PMOS
       NWell height, bias rails and Metal2 room, side margin, tap bar inset, tie, tap width and
       pitch) and checks that nBuLay covers each drawn cell. Tries each refusal of the Olive row
       template, section 4, just past its limit: 9 tracks, a PMOS band of 1.755 um, an NMOS band
       of 0.83 um, the VPW rail on track 1, the VNW rail on track 9, followpin Metal2 of 0.97 um,
       rails leaving no Metal2 room, supply rails below M1.a, bias rails too narrow for Via1, and
       a bar inset below nmosi.c. The cases at the limit listed there must pass, and a Metal2
       room of exactly M2.a is held as a strict expected failure. Runs the PDK's
       ``run_drc.py`` with main and extra rules on the probe rows of the Olive row template,
       section 8, and expects zero markers.
   * - ``tests/test_area.py``
     - Holds the LEF size of each drawn cell to its area limit (Olive row template, section 6),
       reads 1.11 times the PDK's cell for INV X1, NAND2 X1 and FILL X1, and holds the EBUFN X2
       miss as a strict expected failure.
   * - ``signoff`` ``drc``
     - Each cell between taps in the PDK's DRC, in ``signoff run signoff/olive.toml``.
   * - ``signoff`` ``abutment``
     - Every pair of row cells in every flip, rows sharing rails, in the same run.
   * - ``signoff`` ``arcs``
     - The Liberty arcs of each cell against the sign-off's own simulation of the extracted cell
       with the table's load at the output, in the same run.
   * - ``make access`` and ``make block``
     - A Via1 landing for every signal pin of the committed LEF in N, FS, FN and S (Olive row
       template, section 7), and the routed block, which stops on any violation left after
       detailed routing (Olive routed block).
   * - ``benches/ebufn_bounce.sp``
     - Output di/dt, lead bounce and delay of EBUFN X2 over the single-leg reference, rows
       ``ebufn_x2_didt_*``, ``ebufn_x2_bounce_*`` and ``ebufn_x2_delay_*`` at every corner.
   * - ``tests/test_ebufn_bounce.py``
     - L di/dt of the reference against its VSS lead peak at tt, and the di/dt ratios at a
       0.5 ps step against those at 1 ps (EBUFN X2 design note, section 3).
   * - ``benches/leakage.sp`` and ``tests/test_leakage.py``
     - Standby over run leakage of every cell and state at every standby corner, every pin and
       the well junctions counted, the median at tt, and the PDK's cells beside. The tests hold
       one state against lone devices and the junction density against the diode equation.
   * - ``make checks``
     - The ring and tie checks and the ``run_lvs.py`` stand-in on the routed block and on
       tapped rows, with the faults ``ring_gap``, ``missing_end_tap``, ``tap_pitch`` and
       ``ring_gap_lvs``.
   * - ``benches/ebufn_drive.sp`` and ``tests/test_ebufn_drive.py``
     - EBUFN X2 output current over the PDK's ``sg13g2_ebufn_2``, graded at the run corners and
       reported at the standby corners, and the tt currents against a hand calculation.

The library is built in the parts below. A test that is not written yet belongs to the part named
in its row.

====  =========================================================================================
Part  Contents
====  =========================================================================================
1     Rule table, template, generator, tap, FILL X1 and INV X1, through layout and ``signoff run``
2     Rule-table probe test
3     NAND2 X1 and EBUFN X2 layouts, with the EBUFN pin faults
4     Characterisation of the first five cells in both bias sets, Verilog and the bias study
5     Routed block, with the ring and tap faults
6     Leakage evidence, bounce testbench and datasheets of the first five cells
7     The other seven cells
====  =========================================================================================

2. Wells, ring and taps
-----------------------

The findings on nBuLay, the isolation ring and the tap are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - nBuLay drawn from y = 0 to 3.75 um. The PDK's main deck generates nBuLay under the PMOS
       NWell (y = 3.13 to 6.72 um, at least 3.0 um wide) shrunk by 1.0 um, so from y = 4.13 um.
       The 0.38 um notch of the same net breaks NBL.b (1.50 um), and the NMOS band top at
       2.74 um lies 1.01 um from the nBuLay edge, below nmosi.b (1.24 um). Every cell placed
       between taps fails.
     - high
     - nBuLay covers the whole cell height and overhangs each cell side (Olive row template,
       section 3).
     - ``tests/test_template.py`` (nBuLay over each drawn cell, PDK DRC on the probe rows).
       ``signoff`` ``drc`` and ``abutment``.
     - in place
   * - 2
     - The end tap's bar cut over 1 um with nBuLay kept. nmosi.d is only a width rule, so both
       decks report the same markers as on the intact row. A cut under 0.62 um trips NW.b, for
       an unrelated reason. Magic's LVS ignores the ring. A block whose row lost its end tap
       would pass with VPW shorted to the substrate in standby.
     - high
     - The project's ring check (every Activ over nBuLay and outside NWell lies in a hole of
       NWell AND nBuLay) and the ``run_lvs.py`` stand-in with a substrate tie, both run on tapped
       rows and on the routed block. The ring faults name these commands. ``signoff``
       ``routed`` cannot see the gap, which stays a ``tool:`` row.
     - Faults ``ring_gap`` and ``missing_end_tap`` fail the ring check of ``make checks``, and
       ``ring_gap_lvs`` fails the ``run_lvs.py`` stand-in of ``make standin``. The clean block
       and tapped rows pass both. ``tests/test_wells.py`` holds the ring check.
     - in place, ``routed`` not seeing the gap open as a ``tool:`` row
   * - 3
     - One tie per segment at a 28 um pitch. With R0 taps at x = 0 and 28 um the tie ends at
       1.54 um and the last NMOS ends at 27.61 um, 26.1 um from the only tie of its well, beyond
       LU.b (20 um). The PDK's LU.b credits the tie across the next bar, so the row passes.
       OpenROAD's ``tapcell -distance 28`` left inner rows with taps 55.7 um apart.
     - high
     - A tap in R0 at least once every tap pitch of the Olive row template, section 5, in every
       row, placed by the block's own script, so that the farthest NMOS lies within LU.b of its
       tie. The project's tie check runs per ring hole.
     - ``tests/test_template.py`` recomputes the pitch and the distance of the farthest NMOS.
       ``tests/test_wells.py`` holds the tie check with a case 5 nm past 20 um and a tie across
       the bar, which must fail. Fault ``tap_pitch`` fails the tie check of ``make checks``
       (Olive well checks, section 5).
     - in place
   * - 4
     - A bar on the tap's edge. A tap after a tap puts the tie (ending at 1.54 um) 0.38 um from
       the next bar at 1.92 um, below nmosi.c (0.39 um), and ``signoff`` ``abutment`` places that
       pair. Cells would need 0.39 um of NMOS margin on both sides, so INV X1 would take
       4 sites, 2.37 times the PDK's area.
     - medium
     - The bar is inset from the tap's edge, to 0.29 um at first and then to the inset of finding
       9 (tap bars back to back). Cells keep the ordinary side margin of the Olive row template,
       section 2.
     - ``tests/test_template.py`` derives the inset and its probe rows contain a tap after a
       tap. ``signoff`` ``abutment``.
     - in place
   * - 9 (bars)
     - Tap bars back to back. A mirrored tap followed by a tap in R0, which ``signoff``
       ``abutment`` places on every run, puts the two bars 2 x 0.29 = 0.58 um apart, below NW.b
       (0.62 um). The main deck reported NW.b once per row.
     - high
     - The bar is inset by half of NW.b (Olive row template, section 5).
     - ``tests/test_template.py`` derives the inset from NW.b and nmosi.c, and its probe rows
       contain the mirrored-then-R0 pair. ``signoff`` ``abutment``.
     - in place

Note that the PMOS NWell and nBuLay of every cell overhang each cell side, so that Magic extracts
the PMOS of a lone cell as it does in a row (Olive row template, section 3). In the run ``signoff
run signoff/olive.toml`` of 2026-12-22, ``lvs`` passed for ``olive_inv_x1`` only once the
overhang was drawn.

The review's probe rows on the 12-track template gave no marker in either deck for tapped rows of
INV X1 at X1 and at full-band widths (as one row and as an N, FS, N stack), for R0/R0, FN/FN,
R0/FN and FN/R0 tap pairs with cells at the side margin on both sides of a bar, and for Via1 pin
access between the bias rails.

3. Area
-------

The findings on cell area are listed below. The area limits of the specification are given in the
Olive row template, section 6.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 6
     - A 2.00 um PMOS band on the 16-track template. INV X4 needs the PDK's 4.48 um of PMOS, so
       3 fingers of 2.00 um and 5 sites, 16.13 um2 against 10.89 um2 (1.48 times). BUF X4 comes
       to 1.33 times. X1 cells could not go below 1.78 times.
     - medium
     - The template is recut to 12 tracks with a PMOS band of 1.50 um, and later to the
       10 tracks of finding 17 (Olive row template, section 2). X1 and X2 cells at the PDK's
       widths take the height ratio of the template to the PDK's row (Olive row template,
       section 6). On the 12-track template INV X4 fits 5 sites (1.11 times) and INV X8 8 sites
       (1.07 times).
     - ``tests/test_area.py`` holds each drawn cell's LEF size to the limit for the PDK's cell of
       the same function and drive. The INV X4 area comes with the cell.
     - in part, X4 cells not drawn yet (part 7)
   * - 9 (BUF X4)
     - BUF X4 at the PDK's device widths. The first-stage PMOS of 1.68 um is wider than the
       1.50 um band, so the cell needs 5 gate columns and 7 sites, 1.17 times the PDK's area.
     - medium
     - The first stage is one finger of each band (6 sites, 1.00 times), and the datasheet
       names the narrower first stage.
     - Area figure of BUF X4 against the PDK's LEF beside a hand count of gate columns.
     - not written yet (part 7)

4. Bias and drive
-----------------

The findings on the bias sets and the EBUFN X2 driver are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 5
     - A VNW bias of VDD + 0.30 V at the slow corner. NAND2 at the PDK's sizes, ss, 1.08 V,
       125 C, both inputs low, leaks 44.0 pW in run and 63.5 pW in standby (ratio 1.44), because
       the reverse current of the PMOS junctions into VNW grows with the bias. At VDD + 0.10 V
       the ratio is 0.64. In states where an on PMOS carries gate current no bias removes that
       current, so one third of run leakage cannot be reached there.
     - high
     - Working standby bias of VPW = -0.30 V and VNW = VDD + 0.10 V. The bias study sets the
       final value within the device limit (Olive well bias note, section 1), and the binding
       ratio must stay below 1 in every state at every corner.
     - Leakage testbench (``benches/leakage.sp``), rows ``leakage_nand2_x1`` and
       ``leakage_ebufn_x2`` at every standby corner, whose values are given in Olive leakage,
       section 4. AOI21 is not drawn yet.
     - in place for NAND2 X1 and EBUFN X2, AOI21 not drawn yet (part 7)
   * - 7
     - EBUFN X2 sized to the PDK's width is twice as strong. ``sg13g2_ebufn_2`` drives Z through
       two-device stacks, whose current (EBUFN X2 design note, section 1) is about half of the
       579 uA (NMOS) and 473 uA (PMOS) of one device of the same width at 1.2 V, tt. Delay and
       leakage beside the PDK cell would compare different drives.
     - medium
     - The two output legs together are sized to the PDK's output current (EBUFN X2 design
       note, section 1).
     - ``benches/ebufn_drive.sp`` (ratio 0.9 to 1.1) and ``tests/test_ebufn_drive.py``. The
       sign-off values are given in the EBUFN X2 datasheet, section 4. The standby drive is
       finding 11 (the standby set graded on drive).
     - in place
   * - 8
     - The bias-switch testbench cannot judge a floating output. EBUFN X2 with TE_B high and Z
       unloaded settles at 0.94 V at tt, 0.26 V from VDD against the 0.12 V allowed, before the
       ramp starts.
     - low
     - A driven output is judged on its distance from its rail. A floating Z is held at each
       rail in turn and its current is judged (Olive bias switch and supply currents, section 1).
     - ``benches/bias_switch.sp`` with Z held at each rail while TE_B is high, rows
       ``bias_switch_ebufn_x2_z_current`` and ``_z_ratio`` (finding 14, the disabled-Z current
       at fast 125 C), and the driven-output rows ``bias_switch_*``.
     - in place
   * - 10
     - The bounce testbench measured A's input edge, not the legs. With an ideal 50 ps edge on A
       and a few fF on the cell's rails, the lead peak of both the split cell and the reference
       fell inside A's edge, because the kick through A's gate capacitance rang in the 1 nH lead.
       The ratio read 1.24 to 2.12 and moved with the time step (1.50 at 1 ps and 1.24 at 10 ps,
       VDD, tt). Longer leg-2 series devices did not move it.
     - high
     - A is driven by ``olive_inv_x1`` on the driver's lead-fed rails, with decoupling and a
       1 ps step (EBUFN X2 design note, section 3). L di/dt of the output current has rows of
       its own, and the lead-bounce rows keep 0.80 on the new testbench. The single-leg
       reference is fixed.
     - ``ebufn_x2_didt_fall`` and ``_rise``, ``ebufn_x2_bounce_vss`` and ``_vdd``, and
       ``tests/test_ebufn_bounce.py``. The EBUFN X2 design note, section 4, records four
       pre-driver attempts on the lead-bounce rows.
     - in place, both lead-bounce rows open at the slow corners (out of reach)
   * - 11
     - The standby set was graded on drive. The standby bias lowers the EBUFN NMOS drive below
       the 0.9 of the PDK's that the drive rows ask, while the specification reports the standby
       delay penalty and does not grade it.
     - medium
     - The drive rows are graded at the run corners, and the standby drive is reported beside
       them.
     - ``ebufn_x2_drive_nmos`` and ``_pmos`` with ``corners`` set to the run corners, and the
       reported rows ``ebufn_x2_drive_nmos_standby`` and ``_pmos_standby``, whose values are
       given in the EBUFN X2 datasheet, section 4.
     - in place
   * - 23
     - Wells held at 0 V until VDD is up draw 161 to 265 mA peak from VNW in 16 extracted
       cells.
     - high
     - Olive well bias note, section 1, states the power-up and power-down order.
     - None written.
     - in the documents

5. Budgets
----------

The budgets were recomputed in the review and found sound. Each is listed below with the test or
run that holds it in the project.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Budget
     - Figure
     - Test or run
   * - Cell height
     - 16 x 0.42 um on the earlier template, then 12 tracks (finding 6). The 10-track height of
       the Olive row template, section 2, replaces both (finding 17).
     - ``tests/test_template.py``
   * - Template spacings
     - nmosi.c, NW.c, pSD.c and pSD.d between the bands.
     - ``tests/test_template.py``, PDK DRC on the probe rows
   * - Standby bias
     - Within the device limit between any two device terminals at the fast corner. The
       voltages that the standby set puts across the devices are given in the Olive well bias
       note, section 2.
     - Bias study (``make bias``), ``tests/test_bias.py`` refuses a point past 0.33 V
   * - p-well contacts
     - One contact on the p+ tie of each p-well segment, within the recommendation of the
       SG13G2 Layout Rules (Olive row template, section 5).
     - ``tests/test_template.py`` counts the tie's contact
   * - Characterisation
     - About 11 minutes on 2 cores with a largest time step of 10 ps, against 15 minutes, for
       two corners. With the fast corners the budget is that of finding 16 (the fast leakage
       corners).
     - Characteriser time on two cores (Olive characterisation, section 7)
   * - Rule-table probe
     - One ``run_drc.py`` run of 10 to 13 s on a small GDS, slower with ``--mp=2``, against
       3 minutes.
     - Run time of ``make rules-doc``, given in Rule table probe
   * - Row-end cap
     - OpenROAD mirrors the row-end cap as the tap needs.
     - Routed block (``make block``), whose taps the project's own script places, R0 at each
       row start and mirrored at each row end, and ``python3 -m olive taps --check`` judges

6. Second review
----------------

A second review found the four cases below by reading the design, without simulation. Each case
is assigned to the part of section 1 that takes it, and its status is updated when that part
lands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 10 15

   * - Case
     - Failing case
     - Suggested fix
     - Part
     - Status
   * - 1
     - No corner combines fast silicon with high temperature (ff, 1.32 V, 125 C), so the worst
       standby leakage, the standby bias and the 1 nA limit on a disabled Z are never tried
       there.
     - A leakage corner at ff, 1.32 V, 125 C in the bias study, in the leakage and disabled-Z
       rows and in the published leakage of both sets.
     - 4
     - fixed. Corners ``run_fast_1p32V_125C`` and ``standby_fast_1p32V_125C`` have Liberty in
       both sets, and the leakage rows are judged there. The bias-switch testbench judges the
       disabled-Z ratio there (finding 14, the disabled-Z current at fast 125 C).
   * - 2
     - The leakage sum covers only VDD, VSS, VPW and VNW, so gate current entering through an
       input pin (INV with A = 1) and current through a disabled EBUFN's Z held at a rail are not
       counted.
     - Sum V x I over every cell pin, inputs and held outputs included.
     - 4
     - fixed. The leakage testbench and the characteriser sum V x I over every pin with a
       source, inputs and a Z held at each rail included. ``tests/test_leakage.py`` holds
       INV X1 with A low against two lone devices.
   * - 3
     - The budget of a median standby-to-run leakage ratio of at most 0.5 at the typical corner
       has no graded row.
     - A spec row for that median.
     - 6
     - fixed. Row ``leakage_median`` at the typical standby corner. It is open and marked out of
       reach after three recorded attempts (finding 15, the gate-current floor under the
       median).
   * - 4
     - The bounce testbench measures only the VSS lead, so the PMOS legs of EBUFN X2 are not
       tested on a rising Z.
     - Measure VSS bounce for a falling Z and VDD droop for a rising Z, each ratio at most 0.80.
     - 3
     - fixed. ``benches/ebufn_bounce.sp`` reports the VSS lead on a falling Z and the VDD lead on
       a rising Z, and the output di/dt for both edges, each with its own row. On the old
       testbench (ideal edge on A) the split driver gave 1.56 to 2.12 times the reference's VSS
       bounce and 1.24 to 1.77 times its VDD droop. On the new testbench both rows stay open at
       the slow corners (EBUFN X2 design note, section 5).

7. Leakage, disabled Z and the fast corners
-------------------------------------------

The findings of the review after the first cells on the leakage testbench, the disabled Z and the
fast corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 12
     - PDK diode subcircuits in the cell deck add a false leakage. ngspice puts 1 pS across each
       diode, 4 in ``ddnwpsub`` and 6 in ``dpwdnw``, whatever the area. At tt and at -40 C that
       adds 14 to 26 pW, which takes NAND2 with both inputs low at ff -40 C from 0.99 to 1.04.
       Without perimeter the ``ddnwpsub`` operating point fails to converge.
     - high
     - The junctions enter the cell deck as current sources, the cell's area times a density
       simulated on one large instance at each corner and bias (Olive leakage, section 1).
     - ``benches/leakage.sp``. ``tests/test_leakage.py`` holds the ``ddnwpsub`` density at ss
       125 C within 15 % of the diode equation with the PDK's parameters (0.80 pA/um2 by hand),
       the density under 0.002 pA/um2 at 25 C, and the junction power of each state equal to
       area times density.
     - in place
   * - 13
     - The tap and FILL cannot leak less in standby. Their only leakage is the well junctions,
       and reverse bias raises it. The tap at ss 125 C leaks 7.5 pW in run and 8.2 pW in standby.
     - high
     - None in the design. Their rows are judged like every cell's and stay open with the
       reason, and Olive leakage, section 1, gives the junction density per um2.
     - Rows ``leakage_tap`` and ``leakage_fill_x1``, whose values are given in the Tap and FILL X1
       datasheets and in Olive leakage, section 4, listed in the pending list.
     - in place, rows open
   * - 14
     - An absolute 1 nA on the disabled Z fails at fast 125 C on ordinary leakage. At ff 1.32 V
       125 C the off output devices alone carry 15.6 nA (Z at VSS, run) and 5.4 nA (Z at VDD).
     - high
     - During the ramp, at most 1.5 times the larger static disabled current at the ramp's two
       ends at every corner, and below 1 nA at every corner but fast 125 C.
     - ``benches/bias_switch.sp``, rows ``bias_switch_ebufn_x2_z_ratio`` at every standby corner
       and ``bias_switch_ebufn_x2_z_current`` at all but ``standby_fast_1p32V_125C``. The
       figures are given in Olive bias switch and supply currents, section 1, with the charge
       of the Z node's junctions that raises the ratio at 25 C and at -40 C.
     - in place, ratio row open at tt and ff -40 C
   * - 15
     - A median of 0.5 at tt lies below the gate-current floor. Gate current is about half of
       the run leakage in every state and does not change with bias, so each state stays at or
       above about 0.68 against 0.74 measured.
     - not given
     - None that keeps the limit. The row is kept and judged, and after three recorded attempts
       it may be marked out of reach.
     - Row ``leakage_median``, with the three attempts given in Olive leakage, section 3.
     - in place, row open (out of reach)
   * - 16
     - The fast leakage corners double the characterisation, about 2,000 transients instead
       of 1,000 and about 30 minutes on 2 cores against 15.
     - not given
     - The fast corners at 125 C and -40 C are full library corners in both sets, and the
       budget is 30 minutes on 2 cores.
     - Eight Liberty files. The characteriser prints its time, which the CI log shows. The run
       time of the committed views is given in Olive characterisation, section 7.
     - in place

8. Ten-track template
---------------------

The findings of the review of the move from the 12-track to the 10-track template are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 17
     - The 12-track template costs every cell a third of its area. INV X1 and NAND2 X1 with the
       PDK's devices and widths take 1.33 times the PDK's area, and two benchmark blocks took
       1.80 and 1.69 times the PDK's core. The strip drawn inside each cell (0.62 um) and the
       1.24 um of nmosi.b from nBuLay to the NMOS band set the height.
     - high
     - The strip straddles the VSS edge and nBuLay passes the edge by 0.54 um, the bands take
       the PDK's finger widths, and the row is 10 tracks, the least that the specification's
       taller template allows (Olive row template, sections 2 and 4). A probe of four cells
       passed at 9 tracks too.
     - ``tests/test_template.py`` (every band, and each refusal just past its limit),
       ``tests/test_area.py`` (1.11 times the PDK's cell), and the sign-off's area rows.
     - in place, area rows open as tool rows (Olive row template, section 6)
   * - 18
     - A tie without its contact passes the tie check. In a random draw of 40 planted faults
       (seed 20261223), the only tie of a region in the EBUFN X2 rows lost its contact. The well
       checks passed it, and the PDK's LVS stand-in caught it with 65 layout nets against 64.
     - medium
     - A tie counts only where a contact lands on it.
     - The tie check counts a tie only where a Cont lies wholly on it and lists every tie without
       one. ``tests/test_wells.py`` holds a tie without its contact, which must fail, contacts
       flush with each edge of the tie and one grid step past it, and a region where only one of
       two ties is contacted, in both orders. Fault ``uncontacted_tie`` draws the tap's p+ tie
       without its contact and fails the tie check of ``make checks`` (Olive well checks,
       section 5).
     - in place, the metal from the contact to VPW judged by ``routed`` only
   * - 19
     - A Liberty load index shifted by Z's own capacitance fails the sign-off's arcs. EBUFN X2
       in the run set at tt has 1.667 fF on Z with the driver off, and its A to Z fall delay is
       137.6 ps at 1 fF and a slew of 18.6 ps. With the index shifted to 2.667 fF, the sign-off
       places 2.667 fF outside a netlist that already holds Z's capacitance and measures about
       147.5 ps, 9.9 ps off against an allowance of 7.4 ps.
     - high
     - The index stays the external load, and the EBUFN X2 datasheet, section 4, states that a
       lookup is pessimistic by Z's own capacitance.
     - ``signoff`` ``arcs`` on the EBUFN X2 tables. The path test is not written yet.
     - in place, path test not written yet
   * - 20
     - The PDK's tie cells do not fit the 0.74 um NMOS band. ``sg13g2_tiehi`` has an NMOS of
       0.795 um and ``sg13g2_tielo`` one of 0.88 um. A band wide enough leaves the PMOS NWell
       2.23 um tall, under Magic's 2.28 um, and folding the 0.88 um device needs 5 sites,
       10.08 um2, 1.39 times the PDK's cell.
     - high
     - The tie cells keep the PDK's circuit with every NMOS one finger of at most 0.74 um, at
       4 sites, judged by a tie testbench.
     - Tie testbench, not written yet (tie cells not drawn).
     - not written yet (part 7)
   * - 21
     - The template change would land a block that cannot route. The only EBUFN X2 drawn at
       10 tracks (18 sites) had no Via1 landing for A and Z, and its block stopped in detailed
       routing (DRT-0073). With the bias rails on track heights the Metal2 room shrinks to
       1.80 um, and only three Metal3 tracks (1.68, 2.10 and 2.52 um) can take a Via2 onto
       Metal2 between the rails.
     - medium
     - EBUFN X2 is drawn at whatever width gives every pin a landing in every orientation, so
       that the block routes, and the area work follows.
     - ``make access`` and the routed block in the same CI run.
     - held. The 18-site drawing found a landing for all 32 pin orientations in ``make access``
       but its block ended with 4 violations after detailed routing, because the router's Via1
       and Via2 pads met the cell's Metal2 at the pin tracks. EBUFN X2 was drawn again at 20
       sites with no Metal2 near its pin tracks, and in the 10-track run of 2026-12-23 ``make
       access`` passed 32 of 32 and ``make block`` routed with 0 violations.
   * - 22
     - The benchmark area breakdown did not add up. 1.33 for the height times 46/42 for the
       taps is 1.46, not the measured 1.80 and 1.69.
     - low
     - The flow's utilisation counts the taps, so logic cells filled 41 to 43 % of the core
       against the PDK's 55 %, and the taps take 14 % of rows of 139 and 202 sites. At equal
       logic utilisation the ratio is about 1.33 / 0.86 = 1.55, or 1.29 at 10 tracks.
     - The benchmark blocks routed again on the new template. They are not in the repository.
     - open
