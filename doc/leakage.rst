.. ==========================================================================
   doc/leakage.rst  Standby and run leakage of the Olive cells
   ==========================================================================

Olive leakage
=============

Standby leakage is the reason the library exists. Every Olive cell is held in each input state
in the run set (VPW at VSS, VNW at VDD) and in the standby set (VPW at -0.30 V, VNW at VDD +
0.15 V), and its leakage in standby is compared with its leakage in the run set at the same
process, supply and temperature. The kit's cells of the same function are simulated in the same
deck in the run set.

1. Definition
-------------

Leakage is the power delivered to the cell in a static state, the sum of V x I over every pin:
VDD, VSS, VPW, VNW, each input, and the output where it floats. A disabled EBUFN X2 (TE_B high)
is measured twice, with Z held at VSS and at VDD. A driven output is left open. Input current
is counted, so the gate current of an on device that the driving cell supplies is part of the
cell's leakage.

The extracted netlists hold no well junction, so the bench adds two to each Olive cell as
current sources, the cell's drawn area times a current density.

=============  ======================  =========================================================
Junction       Between                 Area of the cell
=============  ======================  =========================================================
``ddnwpsub``   VNW and the substrate   nBuLay inside the cell boundary (the whole cell)
``dpwdnw``     VPW and VNW             the isolated p-well, nBuLay outside NWell inside the boundary
=============  ======================  =========================================================

The densities are simulated at each corner and bias on one instance of each kit subcircuit,
100 um by 100 um, in the same deck. The instance's 400 um of edge is included, which raises the
density by about 19 % over the bottom junction alone. ngspice puts a conductance of 1 pS (GMIN)
across each diode of these subcircuits, four in ``ddnwpsub`` and six in ``dpwdnw``. On the
large instance it is negligible at 125 C, while at 25 C and -40 C the junction current lies below
it and the density read there (under 0.001 pA/um2) is an upper bound set by GMIN. Small diode
instances in the cell deck would add that conductance as a false leakage of 14 to 26 pW.

=========================  ==============================  ==============================
Corner                     ``ddnwpsub`` (pA/um2)           ``dpwdnw`` (pA/um2)
=========================  ==============================  ==============================
tt 1.20 V 25 C             0.0005 run, 0.0005 standby      0.0007 run, 0.0010 standby
ss 1.08 V 125 C            0.761 run, 0.761 standby        0.020 run, 0.020 standby
ff 1.32 V 125 C            0.761 run, 0.761 standby        0.020 run, 0.021 standby
ff 1.32 V -40 C            0.0005 run, 0.0006 standby      0.0008 run, 0.0011 standby
=========================  ==============================  ==============================

The kit models no junction under the NWell of its own cells, so the kit's figures carry none.

2. Bench
--------

The bench is ``benches/leakage.sp``, written by ``make benches`` from the cell list of the
sign-off configuration, the CDL files, the kit's cell netlist and the drawn wells, and held to
a rebuilt copy by the sign-off's rebuilt check. Every pin of every instance has its own source.
One operating point covers all cells and states of a corner, and ``python3 -m olive leakage
post`` reads the printed currents and prints the figures below. A current that is missing,
printed twice or unreadable fails the run.

==========================  ======================================================================
Figure                      Meaning
==========================  ======================================================================
``ratio_CELL``              standby over run leakage, one value for each state
``over_kit_CELL``           run leakage over the kit cell of the same function, for each state
``median_ratio``            median of the ratio over every cell and state, tap and FILL included
``worst_ratio``             the largest ratio
==========================  ======================================================================

The sign-off judges the ratio rows at the four standby corners, where the bench holds both
sets, and the median at the typical corner. The kit comparison is reported at the run corners.
The bench also writes ``leakage.csv`` in its run folder, from which ``make leakage-table``
writes the table of section 4.

3. Results
----------

The results below come from ``signoff run signoff/olive.toml`` (``make all``) of 2026-12-23 at
every corner, on the extracted cells.

=========================  ========  =========================================  ==============
Corner                     Median    Largest logic-cell ratio                   Tap, FILL
=========================  ========  =========================================  ==============
tt 1.20 V 25 C             0.656     0.930, NAND2 X1 with both inputs low       1.44, 1.50
ss 1.08 V 125 C            0.742     0.820, NAND2 X1 with both inputs low       1.14, 1.14
ff 1.32 V 125 C            0.519     0.583, INV X1 and NAND2 X1                 1.12, 1.12
ff 1.32 V -40 C            0.897     0.993, NAND2 X1 with both inputs low       1.40, 1.45
=========================  ========  =========================================  ==============

Every state of INV X1, NAND2 X1 and EBUFN X2 stays below 1 at every corner. The least margin is
that of NAND2 X1 with both inputs low at ff -40 C, where gate current is 0.99 of the run
leakage. The tap and FILL leak through their well junctions only, which reverse bias raises, so
their rows stay open. Their ratio at 25 C and -40 C is a ratio of GMIN currents.

At 125 C the junctions are a small share except in the state with the least channel current.
At ss 125 C they carry 0.16 of the run leakage and 0.22 of the standby leakage of NAND2 X1 with
both inputs low, and a median of 0.04 and 0.07 over the logic-cell states. At ff 125 C the
largest share is 0.014.

The median at the typical corner is 0.656, against at most 0.5. Gate current is 0.14 to 0.91 of
the run leakage at tt (median 0.25 over the logic-cell states) and no bias moves it, which
sets a floor under each state, given in the table as the standby gate and junction power over
the run leakage. Three attempts to come closer are recorded in ``doc/attempts``:

====  ==================================================================  ===================
No.   Change                                                              Median at tt
====  ==================================================================  ===================
1     VPW -0.42 V, VNW VDD + 0.42 V at tt only                            0.481
2     VPW -0.33 V, VNW VDD + 0.33 V at every corner                       0.525
3     L = 0.18 um for every device (schematic, against 0.666 at 0.13 um)  0.766
====  ==================================================================  ===================

Attempt 1 meets the median but needs a bias that follows the corner, which one standby point
cannot be, and attempt 2 raises NAND2 X1 to 1.58 at ss 125 C. The median row is therefore
marked out of reach with these records and stays in the pending list with its value.

Beside the kit's cells in the run set, INV X1 and NAND2 X1 leak the same as ``sg13g2_inv_1`` and
``sg13g2_nand2_1`` to within 0.03 % at tt, and up to 1.19 times at ss 125 C, where the Olive cells
carry their junctions and the kit's do not. EBUFN X2 leaks 0.44 to 1.41 times ``sg13g2_ebufn_2``
by state, because its legs are single devices sized to the kit's stacked output current.

The Liberty files give the leakage of the extracted cells without the well junctions, as the
kit's Liberty does. The junction densities above are added per um2 of cell area where needed.

4. Table
--------

The table gives every Olive cell and state at each corner, with the floor and the junction share
of the standby leakage, and the kit cell of the same function. The kit's AOI21 and BUF X4 are
listed alone, since the Olive cells of those functions are not drawn yet.

.. include:: leakage_table.rst
