.. ==========================================================================
   doc/characterisation.rst  Liberty and Verilog views of the Olive cells
   ==========================================================================

Olive characterisation
======================

Every Olive cell is characterised in ngspice on the netlist that ``signoff extract`` writes
(``build/extracted/CELL.spice``), with the kit's device models at each corner of
``signoff/olive.limits.toml``. Each of the kit's four corners is taken in two bias sets, so
``python3 -m olive characterise`` (``make lib``) writes eight Liberty files and one Verilog model
for each cell.

1. Corners
----------

The run set holds the wells at the supplies, and the standby set holds VPW at -0.30 V and VNW at
VDD + 0.15 V, the standby bias that the bias study states. The corners of each set are listed
below.

==========  =======  =======  ========  =============  =================
Corner      Process  VDD (V)  Temp (C)  Run VPW, VNW   Standby VPW, VNW
==========  =======  =======  ========  =============  =================
typ         tt       1.20     25        0, 1.20        -0.30, 1.35
slow        ss       1.08     125       0, 1.08        -0.30, 1.23
fast, hot   ff       1.32     125       0, 1.32        -0.30, 1.47
fast, cold  ff       1.32     -40       0, 1.32        -0.30, 1.47
==========  =======  =======  ========  =============  =================

Before any run the characteriser checks every standby corner of the limits file against the
device limit of 1.65 V between any two terminals of an LV device (SG13G2 Process Specification,
section 2.1). It stops if VDD - VPW or VNW - VSS exceeds that limit at any standby corner, or if
a bias cannot be read. The wells meet at a junction, so VNW - VPW is held to the junction
breakdown of 12 V instead. The standby corners put the voltages of the next table across the
devices and the well junction.

==========  ===========  ===========  ===========
Corner      VDD - VPW    VNW - VSS    VNW - VPW
==========  ===========  ===========  ===========
typ         1.50 V       1.35 V       1.65 V
slow        1.38 V       1.23 V       1.53 V
fast        1.62 V       1.47 V       1.77 V
==========  ===========  ===========  ===========

2. Simulation runs
------------------

Each measurement set is one ngspice deck in a run folder of its own under ``build/char/CORNER/CELL``.
A pool of one worker for each core that the process may use runs the decks, and every run has
one ngspice thread. The model lines, seed and ``.spiceinit`` settings are those that ``signoff``
writes into its own decks. The timing settings of a transient are listed below.

=======================  ==================================================================
Setting                  Value
=======================  ==================================================================
Input waveform           straight ramp, 0 to VDD in slew / 0.6 (the slew is its 20 to 80 % time)
Time step                1 ps, largest step 10 ps
First edge               0.2 ns after the start
Settling time            20 ns after each ramp, then the opposite edge
=======================  ==================================================================

One transient covers the seven loads of one input slew. The deck holds seven copies of the cell,
each with its own load capacitor and its own four supply sources, and drives their input from
one source through a rise and a fall. A cell has one such transient for each input pin, side
state and slew.

3. Figures
----------

The grid is that of the kit's ``sg13g2_stdcell`` Liberty (slews 0.0186 to 2.5074 ns, loads 0.001
to 0.3 pF). Units are ns, pF, V, pW for leakage and pJ (pF x V squared) for energy. The figures
are measured as the table below gives.

===========================  ===================================================================
Figure                       Measurement
===========================  ===================================================================
Delay                        input at 50 % of VDD to output at 50 %. Where the arc allows
                             several side states, the slowest of them at each grid point
Transition                   output from 20 % to 80 % of VDD, in the side state of that delay
Three-state enable           as a delay, with Z held at the other rail by ``.ic`` until enabled
Three-state disable          input at 50 % to the point where the current into a source that
                             holds Z 10 % of VDD off its driven rail falls to half. The
                             transition is the fall of that current from 80 % to 20 %. Both
                             are independent of the load
Energy (internal_power)      power delivered through VDD, VSS, VNW and VPW integrated over the
                             edge and its settling time, less the leakage before and after the
                             input's midpoint and less C x VDD squared where the output rises
Pin capacitance              charge from the input source over one full edge, divided by VDD,
                             in every side state (range) and averaged (capacitance)
Z capacitance                the same with the driver off (TE_B high), A at either level
Leakage                      sum of V x I over every pin (supplies, inputs, and a three-state
                             output held at each rail where it is off), for every input state
===========================  ===================================================================

A measurement fails the run where ngspice reports an error or a failed measure, where a
crossing falls outside its edge's window, or where an output has not settled to within 2 % of
its rail at the end of the window.

4. Views
--------

The files written by ``make lib`` are listed below. ``make views`` copies them over the committed
ones, and the sign-off's rebuilt check compares the two.

===========================================  =====================================================
File                                         Contents
===========================================  =====================================================
``lib/olive_run_typ_1p20V_25C.lib``          run set, tt, 1.20 V, 25 C
``lib/olive_run_slow_1p08V_125C.lib``        run set, ss, 1.08 V, 125 C
``lib/olive_run_fast_1p32V_125C.lib``        run set, ff, 1.32 V, 125 C
``lib/olive_run_fast_1p32V_m40C.lib``        run set, ff, 1.32 V, -40 C
``lib/olive_standby_typ_1p20V_25C.lib``      standby set, tt, 1.20 V, 25 C
``lib/olive_standby_slow_1p08V_125C.lib``    standby set, ss, 1.08 V, 125 C
``lib/olive_standby_fast_1p32V_125C.lib``    standby set, ff, 1.32 V, 125 C
``lib/olive_standby_fast_1p32V_m40C.lib``    standby set, ff, 1.32 V, -40 C
``verilog/CELL.v``                           function with supply ports, specify delays from
                                             the centre of the run typ tables
===========================================  =====================================================

VDD and VSS are the primary power and ground pins, VNW is a ``pg_pin`` of type ``nwell`` and VPW
one of type ``pwell``, and each library's ``voltage_map`` carries its corner's bias. Functions and
three-state conditions are kept in ``lib/cells.toml``, and pin directions come from each cell's
CDL.

5. Standby figures
------------------

The leakage of each cell and state in both sets is given below, in pW. The values are those of
``make lib`` on 2026-12-23 on the extracted netlists, with the standby set at VPW = -0.30 V and
VNW = VDD + 0.15 V. A state of EBUFN X2 with TE_B high names the rail that holds Z.

================  ==============  ========  ============  =======  ========  ============  =======
Cell              State           Run typ   Standby typ   Ratio    Run slow  Standby slow  Ratio
================  ==============  ========  ============  =======  ========  ============  =======
olive_inv_x1      !A              37.48     24.86         0.663    131.9     56.45         0.428
olive_inv_x1      A               78.51     51.54         0.656    475.0     350.6         0.738
olive_nand2_x1    !A&!B           41.12     38.23         0.930    42.01     31.86         0.758
olive_nand2_x1    !A&B            61.21     48.50         0.792    135.9     65.92         0.485
olive_nand2_x1    A&!B            35.27     23.93         0.678    119.4     57.88         0.485
olive_nand2_x1    A&B             157.0     103.1         0.656    950.0     701.2         0.738
olive_ebufn_x2    !A&!TE_B        179.9     118.1         0.656    795.9     524.9         0.660
olive_ebufn_x2    A&!TE_B         179.8     112.9         0.628    859.1     573.1         0.667
olive_ebufn_x2    !A&TE_B&!Z      178.9     110.3         0.617    1079      832.8         0.772
olive_ebufn_x2    !A&TE_B&Z       137.3     86.02         0.627    757.2     559.9         0.739
olive_ebufn_x2    A&TE_B&!Z       167.6     103.6         0.618    948.8     709.7         0.748
olive_ebufn_x2    A&TE_B&Z        126.0     79.33         0.629    627.4     436.9         0.696
================  ==============  ========  ============  =======  ========  ============  =======

The fast corners are given in the same way in the next table. Their values are those of the
run of section 6.

================  ==============  ========  ============  =======  ========  ============  =======
Cell              State           Run hot   Standby hot   Ratio    Run cold  Standby cold  Ratio
================  ==============  ========  ============  =======  ========  ============  =======
olive_inv_x1      !A              6806      2802          0.412    65.70     62.15         0.946
olive_inv_x1      A               22210     12950         0.583    151.2     135.7         0.897
olive_nand2_x1    !A&!B           1790      797.2         0.445    120.6     119.8         0.993
olive_nand2_x1    !A&B            7125      3126          0.439    185.9     182.0         0.979
olive_nand2_x1    A&!B            6145      2528          0.411    64.30     61.07         0.950
olive_nand2_x1    A&B             44410     25900         0.583    302.4     271.3         0.897
olive_ebufn_x2    !A&!TE_B        49740     25490         0.512    348.4     309.0         0.887
olive_ebufn_x2    A&!TE_B         51510     26430         0.513    296.0     253.5         0.856
olive_ebufn_x2    !A&TE_B&!Z      55930     31530         0.564    268.9     220.2         0.819
olive_ebufn_x2    !A&TE_B&Z       39580     20720         0.523    234.8     203.2         0.865
olive_ebufn_x2    A&TE_B&!Z       51420     28430         0.553    266.5     222.6         0.835
olive_ebufn_x2    A&TE_B&Z        35060     17610         0.502    232.4     205.5         0.884
================  ==============  ========  ============  =======  ========  ============  =======

The extracted tap and fill hold capacitors only, so their leakage is zero in every set. Their
well junctions are not in the netlist.

The standby bias slows the inverter at the centre of the grid (slew 0.3294 ns, load 0.0648 pF)
as the next table gives. The typ and slow rows come from the same run as the first leakage table,
and the fast rows from the run of section 6.

=======================  ==========  ==========  ==========
Corner                   Run         Standby     Penalty
=======================  ==========  ==========  ==========
typ, rise                0.3318 ns   0.3450 ns   4.0 %
typ, fall                0.3010 ns   0.3220 ns   7.0 %
slow, rise               0.4457 ns   0.4682 ns   5.0 %
slow, fall               0.4060 ns   0.4401 ns   8.4 %
fast hot, rise           0.2514 ns   0.2606 ns   3.7 %
fast hot, fall           0.2431 ns   0.2579 ns   6.1 %
fast cold, rise          0.2530 ns   0.2624 ns   3.7 %
fast cold, fall          0.2399 ns   0.2564 ns   6.9 %
=======================  ==========  ==========  ==========

6. Run time
-----------

``/usr/bin/time -v taskset -c 0,1 python3 -m olive characterise --jobs 2`` took 998 s wall time
(16 min 38 s) on 2026-12-23 for the five cells at the eight corners, on the extracted netlists
that ``signoff extract`` had written. EBUFN X2 takes most of it, with 23 ngspice runs a corner
against 16 for NAND2 X1 and 9 for INV X1. The limit is 30 minutes on two cores for the four
corners in both sets.

7. Open items
-------------

The sign-off's arcs check does not simulate the three-state disable arcs, nor the energy of
EBUFN X2's TE_B arcs, which no allowed input sequence shows it. The disable delay is compared
with a hand-written deck at one grid point by ``tests/test_characterise_sim.py``.
