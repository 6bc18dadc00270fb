.. ==========================================================================
   doc/design_review.rst  Design review findings and their tests
   ==========================================================================

Olive design review
===================

The row template, the bias tap, the bias sets and the benches of the Olive architecture were
examined for faults in ordinary operation, in limits and mode changes, and in budgets. Each
finding below gives the failing case, its severity, the fix taken into the architecture and the
test or run that holds the fix. The figures of a failing case are those the design review
reports from its own runs of the kit's DRC decks, ngspice models and OpenROAD. Those runs are not
part of the repository and were not repeated here; the test in the same row is the one that is
to show the case in the project, and a row says where that test is not written yet. Where
a figure depends on the template, findings 1 to 8 use the earlier 16-track template and finding
9 uses the 12-track template that replaced it.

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
     - Recomputes every template number from the rule table (bands, side margin, tap bar inset
       of 0.31 um as half NW.b, tie at 1.32 to 1.62 um, tap width and pitch) and checks that
       nBuLay covers each drawn cell. Runs the kit's ``run_drc.py`` with main and extra rules on
       a stack of N, FS and N probe rows and expects zero markers. Each probe row holds an R0
       tap, INV X1, a mirrored INV X1, FILL X1, an R0 tap, an R0 tap (tap after tap), INV X1, a
       mirrored tap followed by an R0 tap, INV X1 and a mirrored tap.
   * - ``signoff`` ``drc``
     - Each cell between taps in the kit's DRC, in ``signoff run signoff/olive.toml``.
   * - ``signoff`` ``abutment``
     - Every pair of row cells in every flip, rows sharing rails, in the same run.
   * - ``benches/ebufn_bounce.sp``
     - Output di/dt, lead bounce and delay of EBUFN X2 over the single-leg reference, rows
       ``ebufn_x2_didt_*``, ``ebufn_x2_bounce_*`` and ``ebufn_x2_delay_*`` at every corner.
   * - ``tests/test_ebufn_bounce.py``
     - L di/dt of the reference against its VSS lead peak at tt (within 30 %), and the di/dt
       ratios at a 0.5 ps step against those at 1 ps (within 5 %).
   * - ``benches/leakage.sp`` and ``tests/test_leakage.py``
     - Standby over run leakage of every cell and state at every standby corner, every pin and
       the well junctions counted, the median at tt, and the kit's cells beside. The tests hold
       one state against lone devices and the junction density against the diode equation.
   * - ``make checks``
     - The ring and tie checks and the ``run_lvs.py`` stand-in on the routed block and on
       tapped rows, with the faults ``ring_gap``, ``missing_end_tap``, ``tap_pitch`` and
       ``ring_gap_lvs``.
   * - ``benches/ebufn_drive.sp`` and ``tests/test_ebufn_drive.py``
     - EBUFN X2 output current over the kit's ``sg13g2_ebufn_2``, graded at the run corners and
       reported at the standby corners, and the tt currents against a hand calculation.

A test that is not written yet belongs to one of the parts in the order of work of the Olive
architecture, section 14, which are numbered as follows.

====  =========================================================================================
Part  Contents
====  =========================================================================================
1     Rule table, template, generator, tap, FILL X1 and INV X1, through layout and ``signoff run``
2     Rule-table probe test
3     NAND2 X1 and EBUFN X2 layouts, with the EBUFN pin faults
4     Characterisation of the first five cells in both bias sets, Verilog and the bias study
5     Routed block, with the ring and tap faults
6     Leakage evidence, bounce bench and datasheets of the first five cells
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
     - nBuLay drawn from y = 0 to 3.75 um. The kit's main deck generates nBuLay under the PMOS
       NWell (y = 3.13 to 6.72 um, at least 3.0 um wide) shrunk by 1.0 um, so from y = 4.13 um.
       The 0.38 um notch of the same net breaks NBL.b (1.50 um), and the NMOS band top at
       2.74 um lies 1.01 um from the nBuLay edge, below nmosi.b (1.24 um). Every cell placed
       between taps fails.
     - high
     - nBuLay covers the whole cell height and overhangs each cell side (see the note below).
     - ``tests/test_template.py`` (nBuLay over each drawn cell, kit DRC on the probe rows).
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
       LU.b (20 um). The kit's LU.b credits the tie across the next bar, so the row passes.
       OpenROAD's ``tapcell -distance 28`` left inner rows with taps 55.7 um apart.
     - high
     - A tap in R0 at most every 42 sites (20.16 um) in every row, placed by the block's own
       script. The farthest NMOS is then 18.46 um from its tie. The project's tie check runs per
       ring hole.
     - ``tests/test_template.py`` recomputes the pitch and the 18.46 um. ``tests/test_wells.py``
       holds the tie check with a case 5 nm past 20 um and a tie across the bar, which must fail.
       Fault ``tap_pitch`` (taps every 28 um) fails the tie check of ``make checks``.
     - in place
   * - 4
     - A bar on the tap's edge. A tap after a tap puts the tie (ending at 1.54 um) 0.38 um from
       the next bar at 1.92 um, below nmosi.c (0.39 um), and ``signoff`` ``abutment`` lays that
       pair. Cells would need 0.39 um of NMOS margin on both sides, so INV X1 would take
       4 sites, 2.37 times the kit's area.
     - medium
     - The bar is inset from the tap's edge (to 0.29 um at first, 0.31 um after finding 9).
       Cells keep the ordinary 0.105 um side margin.
     - ``tests/test_template.py`` derives the inset and its probe rows hold a tap after a tap.
       ``signoff`` ``abutment``.
     - in place
   * - 9 (bars)
     - Tap bars back to back. A mirrored tap followed by a tap in R0, which ``signoff``
       ``abutment`` lays on every run, puts the two bars 2 x 0.29 = 0.58 um apart, below NW.b
       (0.62 um). The main deck reported NW.b once per row.
     - high
     - The bar is inset by 0.31 um, half of NW.b (bar from x = 0.31 to 0.93 um, tie from 1.32
       to 1.62 um).
     - ``tests/test_template.py`` derives the inset from NW.b and nmosi.c, and its probe rows
       hold the mirrored-then-R0 pair. ``signoff`` ``abutment``.
     - in place

Note that the PMOS NWell and nBuLay of every cell overhang each cell side by 0.43 um
(``well_overhang`` in the template). Magic's IHP extraction reads p+ Activ in an nBuLay-NWell
island narrower than 2.28 um as a pnpMPA device. With the overhang a lone 3-site cell spans
1.44 + 2 x 0.43 = 2.30 um and extracts its PMOS as it does in a row. In the run
``signoff run signoff/olive.toml`` of 2026-12-22, ``lvs`` passed for ``olive_inv_x1`` only once
the overhang was drawn.

The design review reports that its probe rows on the 12-track template gave no marker in either deck for tapped rows of INV X1
at X1 and at full-band widths (as one row and as an N, FS, N stack), for R0/R0, FN/FN, R0/FN and
FN/R0 tap pairs with cells at the 0.105 um margin on both sides of a bar, and for Via1 pin access
between the bias rails.

3. Area
-------

The findings on cell area are listed below. The specification allows at most 1.40 times the
area of the kit's cell for X1 and X2 cells and at most 1.15 times for X4 and up.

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
     - A 2.00 um PMOS band on the 16-track template. INV X4 needs the kit's 4.48 um of PMOS, so
       3 fingers of 2.00 um and 5 sites, 16.13 um2 against 10.89 um2 (1.48 times). BUF X4 comes
       to 1.33 times. X1 cells could not go below 1.78 times.
     - medium
     - The template is recut to 12 tracks (5.04 um) with an NMOS band of 1.00 um and a PMOS band
       of 1.50 um. X1 and X2 cells at the kit's widths are 1.33 times its area, INV X4 fits
       5 sites (1.11 times) and INV X8 8 sites (1.07 times).
     - ``tests/test_area.py`` holds each drawn cell's LEF size to 1.40 times the kit's cell of
       the same function and drive (1.15 from X4 up), and reads 1.33 for INV X1, NAND2 X1 and
       FILL X1. The INV X4 area comes with the cell.
     - in part, X4 cells not drawn yet (part 7)
   * - 9 (BUF X4)
     - BUF X4 at the kit's device widths. The first-stage PMOS of 1.68 um is wider than the
       1.50 um band, so the cell needs 5 gate columns and 7 sites, 1.17 times the kit's area.
     - medium
     - The first stage is one finger of each band (6 sites, 1.00 times), and the datasheet
       names the narrower first stage.
     - Area figure of BUF X4 against the kit's LEF beside a hand count of gate columns.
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
     - A VNW bias of VDD + 0.30 V at the slow corner. NAND2 at the kit's sizes, ss, 1.08 V,
       125 C, both inputs low, leaks 44.0 pW in run and 63.5 pW in standby (ratio 1.44), because
       the reverse current of the PMOS junctions into VNW grows with the bias. At VDD + 0.10 V
       the ratio is 0.64. In states where an on PMOS carries gate current no bias removes that
       current, so one third of run leakage cannot be reached there.
     - high
     - Working standby bias of VPW = -0.30 V and VNW = VDD + 0.10 V. The bias study sets the
       final value within the device limit, and the binding ratio must stay below 1 in every
       state at every corner.
     - Leakage bench (``benches/leakage.sp``), rows ``leakage_nand2_x1`` and
       ``leakage_ebufn_x2`` at every standby corner. NAND2 X1 with both inputs low reads 0.820 at
       ss 125 C and EBUFN X2 at most 0.784 there (``signoff sim`` of 2026-12-23). AOI21 is not
       drawn yet.
     - in place for NAND2 X1 and EBUFN X2, AOI21 not drawn yet (part 7)
   * - 7
     - EBUFN X2 sized to the kit's width is twice as strong. ``sg13g2_ebufn_2`` drives Z through
       two-device stacks, 307 uA NMOS and 220 uA PMOS at 1.2 V, tt, against 579 uA and 473 uA
       for one device of the same width. Delay and leakage beside the kit cell would compare
       different drives.
     - medium
     - The two output legs together are sized to the kit's output current, about 0.78 um NMOS
       and 1.04 um PMOS.
     - ``benches/ebufn_drive.sp`` (ratio 0.9 to 1.1) and ``tests/test_ebufn_drive.py``, which
       holds the tt schematic currents within 10 % of the one-device currents scaled to 0.78 um
       and 1.04 um. In ``signoff sim signoff/olive.toml drive --schematic`` of 2026-12-22 the
       NMOS ratio is 0.97 (tt) and 0.95 (ss) in the run set. The standby set is finding 11.
     - in place
   * - 8
     - The bias-switch bench cannot judge a floating output. EBUFN X2 with TE_B high and Z
       unloaded sits at 0.94 V at tt, 0.26 V from VDD against the 0.12 V allowed, before the
       ramp starts.
     - low
     - A driven output must stay within 10 % of its rail. A floating Z is held at each rail in
       turn and its current must stay below 1 nA.
     - ``benches/bias_switch.sp`` with Z held at each rail while TE_B is high, rows
       ``bias_switch_ebufn_x2_z_current`` and ``_z_ratio`` (finding 14), and the driven-output rows
       ``bias_switch_*``.
     - in place
   * - 10
     - The bounce bench measured A's input edge, not the legs. With an ideal 50 ps edge on A and
       a few fF on the cell's rails, the lead peak of both the split cell and the reference fell
       inside A's edge, because the kick through A's gate capacitance rang in the 1 nH lead. The
       ratio read 1.24 to 2.12 and moved with the time step (1.50 at 1 ps and 1.24 at 10 ps,
       VDD, tt). Longer leg-2 series devices did not move it.
     - high
     - A is driven by ``olive_inv_x1`` on the driver's lead-fed rails, with 1 pF of decoupling
       and a 1 ps step. L di/dt of the output current has rows of its own, and the lead-bounce rows keep
       0.80 on the new bench. The single-leg reference is fixed.
     - ``ebufn_x2_didt_fall`` and ``_rise`` (0.54 to 0.57 on the schematic of the drawn circuit),
       ``ebufn_x2_bounce_vss`` and ``_vdd``, and ``tests/test_ebufn_bounce.py``. The design
       note ``doc/ebufn.rst`` records four pre-driver attempts on the lead-bounce rows.
     - in place, both lead-bounce rows open at the slow corners (out of reach)
   * - 11
     - The standby set was graded on drive. The standby bias lowers the EBUFN NMOS drive to 0.88
       (tt) and 0.85 (ss) of the kit's, against 0.9, while the specification reports the standby
       delay penalty and does not grade it.
     - medium
     - The drive rows are graded at the run corners, and the standby drive is reported beside
       them.
     - ``ebufn_x2_drive_nmos`` and ``_pmos`` with ``corners`` set to the run corners, and the
       reported rows ``ebufn_x2_drive_nmos_standby`` and ``_pmos_standby`` (0.88 and 0.85 for
       the NMOS in ``signoff sim`` of 2026-12-22).
     - in place

5. Budgets
----------

The budgets were recomputed in the design review and found sound. Each is listed below with the
test or run that holds it in the project.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Budget
     - Figure
     - Test or run
   * - Cell height
     - 16 x 0.42 um on the earlier template. The 12-track height of 5.04 um replaces it.
     - ``tests/test_template.py``
   * - Template spacings
     - nmosi.c, NW.c, pSD.c and pSD.d between the bands.
     - ``tests/test_template.py``, kit DRC on the probe rows
   * - Standby bias
     - Within 1.65 V between any two device terminals at the fast corner (1.32 V).
       The standby bias of -0.30 V and VDD + 0.15 V puts 1.62 V across the NMOS.
     - Bias study (``make bias``), ``tests/test_bias.py`` refuses a point past 0.33 V
   * - p-well contacts
     - 40.5 um2 of p-well a segment (the band from y = 0.62 to 2.63 um over 20.16 um), within
       the recommended one contact per 50 um2. The tap's p+ tie carries one contact.
     - ``tests/test_template.py`` counts the tie's contact
   * - Characterisation
     - About 11 minutes on 2 cores with a largest time step of 10 ps, against 15 minutes, for
       two corners. With the fast corners the budget is 30 minutes (finding 16).
     - Characteriser time on two cores (finding 16)
   * - Rule-table probe
     - One ``run_drc.py`` run of 10 to 13 s on a small GDS, slower with ``--mp=2``. The run
       ``make rules-doc`` of 2026-12-22 took 14 s for build and DRC, against 3 minutes.
     - Rule table probe results
   * - Row-end cap
     - OpenROAD mirrors the row-end cap as the tap needs.
     - Routed block (``make block``), whose taps the project's own script places, R0 at each
       row start and mirrored at each row end, and ``python3 -m olive taps --check`` judges

6. Second review of the plan
----------------------------

A second review of the plan found the four cases below by reading it, without simulation.
Each case is numbered as in that review and assigned to the part that takes it. Its status is
updated when that part lands.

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
       both sets, and the leakage rows are judged there. The disabled-Z row belongs to the
       bias-switch bench, not built yet.
   * - 2
     - The leakage sum covers only VDD, VSS, VPW and VNW, so gate current entering through an
       input pin (INV with A = 1) and current through a disabled EBUFN's Z held at a rail are not
       counted.
     - Sum V x I over every cell pin, inputs and held outputs included.
     - 4
     - fixed. The leakage bench and the characteriser sum V x I over every pin with a source,
       inputs and a Z held at each rail included. ``tests/test_leakage.py`` holds INV X1 with A
       low against two lone devices.
   * - 3
     - The budget of a median standby-to-run leakage ratio of at most 0.5 at the typical corner
       has no graded row.
     - A spec row for that median.
     - 6
     - fixed. Row ``leakage_median`` at the typical standby corner reads 0.656. It is open,
       marked out of reach after three recorded attempts (finding 15)
   * - 4
     - The bounce bench measures only the VSS lead, so the PMOS legs of EBUFN X2 are not tested
       on a rising Z.
     - Measure VSS bounce for a falling Z and VDD droop for a rising Z, each ratio at most 0.80.
     - 3
     - fixed. ``benches/ebufn_bounce.sp`` reports the VSS lead on a falling Z and the VDD lead on
       a rising Z, and the output di/dt for both edges, each with its own row. On the old bench
       (ideal edge on A) the split driver gave 1.56 to 2.12 times the reference's VSS bounce and
       1.24 to 1.77 times its VDD droop. On the new bench, in ``signoff run`` of 2026-12-22, the
       drawn circuit's schematic gives 0.62 to 1.00 (VSS) and 0.62 to 0.97 (VDD), so both rows
       stay open at the slow corners

7. Leakage, disabled Z and the fast corners
-------------------------------------------

The findings of the review after the first cells on the leakage bench, the disabled Z and the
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
     - Kit diode subcircuits in the cell deck add a false leakage. ngspice puts 1 pS across each
       diode, 4 in ``ddnwpsub`` and 6 in ``dpwdnw``, whatever the area. At tt and at -40 C that
       adds 14 to 26 pW, which takes NAND2 with both inputs low at ff -40 C from 0.99 to 1.04.
       Without perimeter the ``ddnwpsub`` operating point fails to converge.
     - high
     - The junctions enter the cell deck as current sources, the cell's area times a density
       simulated on one 10,000 um2 instance at each corner and bias.
     - ``benches/leakage.sp``. ``tests/test_leakage.py`` holds the ``ddnwpsub`` density at ss
       125 C within 15 % of the diode equation with the kit's parameters (0.80 pA/um2 by hand,
       0.76 simulated), the density under 0.002 pA/um2 at 25 C, and the junction power of each
       state equal to area times density.
     - in place
   * - 13
     - The tap and FILL cannot leak less in standby. Their only leakage is the well junctions,
       and reverse bias raises it. The tap at ss 125 C leaks 7.5 pW in run and 8.2 pW in standby.
     - high
     - None in the design. Their rows are judged like every cell's and stay open with the
       reason, and the leakage note gives the junction density per um2.
     - Rows ``leakage_tap`` and ``leakage_fill_x1``, 1.14 at ss 125 C (8.0 pW in run and 9.1 pW
       in standby for the tap), listed in the pending list with their values.
     - in place, rows open
   * - 14
     - An absolute 1 nA on the disabled Z fails at fast 125 C on ordinary leakage. At ff 1.32 V
       125 C the off output devices alone carry 15.6 nA (Z at VSS, run) and 5.4 nA (Z at VDD).
     - high
     - During the ramp, at most 1.5 times the larger static disabled current at the ramp's two
       ends at every corner, and below 1 nA at every corner but fast 125 C.
     - ``benches/bias_switch.sp``, rows ``bias_switch_ebufn_x2_z_ratio`` at every standby corner
       and ``bias_switch_ebufn_x2_z_current`` at all but ``standby_fast_1p32V_125C``. In
       ``signoff sim`` of 2026-12-23 the Z current at ff 125 C is 17.6 nA (Z at VSS) and 5.2 nA
       (Z at VDD), 1.00 of the static current. At 25 C and -40 C the ratio reads 1.7 to 2.8,
       because the ramp charges the Z node's junctions to the wells (C dV/dt, which halves with a
       2 us ramp in ``tests/test_switch.py``) on top of static currents of 5 to 49 pA.
     - in place, ratio row open at tt and ff -40 C
   * - 15
     - A median of 0.5 at tt lies below the gate-current floor. Gate current is about half of
       the run leakage in every state and does not change with bias, so each state stays at or
       above about 0.68 against 0.74 measured.
     - None that keeps the limit. The row is kept and judged, and after three recorded attempts
       it may be marked out of reach.
     - Row ``leakage_median``, 0.656 at tt. Attempts 1 to 3 in ``doc/attempts`` (a deeper bias at
       tt only, 0.481, the deepest single point, 0.525 with NAND2 at 1.58 at ss, and longer
       channels, 0.766).
     - in place, row open (out of reach)
   * - 16
     - The fast leakage corners double the characterisation, about 2,000 transients instead
       of 1,000 and about 30 minutes on 2 cores against 15.
     - The fast corners at 125 C and -40 C are full library corners in both sets, and the
       budget is 30 minutes on 2 cores.
     - Eight Liberty files. The characteriser prints its time, which the CI log shows.
       ``taskset -c 0,1 python3 -m olive characterise --jobs 2`` took 16 min 38 s on 2026-12-23
       for five cells at eight corners.
     - in place
