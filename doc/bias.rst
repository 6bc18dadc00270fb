.. ==========================================================================
   doc/bias.rst  Standby well bias of the Olive cells
   ==========================================================================

Olive well bias note
====================

Every Olive NMOS is placed in an isolated p-well (VPW) and every PMOS in an n-well (VNW), each
with a bias pin of its own. In the run set the wells sit at the supplies. In the standby set VPW is
pulled below VSS and VNW above VDD, which raises the threshold of both devices and lowers the
channel leakage of the cells that stay powered while the chip sleeps.

1. Bias sets
------------

The two bias sets are listed below.

=========  ==========  =============  ============================================
Set        VPW (V)     VNW (V)        Use
=========  ==========  =============  ============================================
Run        0           VDD            normal operation, graded by the sign-off
Standby    -0.30       VDD + 0.15     sleep of the always-on cells
=========  ==========  =============  ============================================

VNW must never be below VDD and VPW never above VSS, at power-up and power-down as well as in
use, because either forward-biases the source and drain junctions of the cells into their well.
A bias generator that starts after VDD or stops before it must hold VNW at VDD and VPW at VSS
whenever it is not running.

VPW is held one 30 mV step short of the device limit of section 2, to leave room for the error
of the bias generator at the fast corner. A deeper VPW lowers leakage at every corner,
but the gain from -0.30 V to -0.33 V is at most 0.03 of the run leakage. VNW is the point where
the largest ratio over both 125 C corners is least. A deeper VNW keeps lowering the PMOS channel
current at the fast corner, while at the slow corner the reverse current of the PMOS junctions
into VNW grows faster than the channel current falls, and from VDD + 0.24 V on the slow-corner
ratio of the worst state passes 1. These figures come from the study of the 10-track cells named
in section 4, which finds the same working point of -0.30 / +0.15 V as the study of the 12-track
cells before it. The point keeps every device within the limit of 1.65 V at every corner, with
the least margin at the fast corner (section 2). The standby set of the sign-off limits
(``signoff/olive.limits.toml``) is at this bias, and so are the standby Liberty files and the
standby rows of the sign-off. It replaced the working value of VDD + 0.10 V that the
specification started from. The working point (W) of the tables is the standby set of the
sign-off limits, so it now equals the standby point (S).

2. Limits
---------

The bias is bounded by the device voltage limits of the SG13G2 Process Specification (sections
2.1 and 2.2, NMOS and PMOS), which are listed below with the voltage each sees. The 1.65 V
limit is stated for VGS at 125 C and is applied here between any two terminals of an LV device.
The typ, slow and fast columns give the voltage in the standby set at each corner, and the last
column that at the deepest point of the study at the fast corner.

==================  =========  ===========================  =======  =======  =======  =============
Limit               Value (V)  Across                       Typ      Slow     Fast     Deepest, fast
==================  =========  ===========================  =======  =======  =======  =============
LV NMOS, 125 C      1.65       drain at VDD to VPW          1.50     1.38     1.62     1.65
LV PMOS, 125 C      1.65       VNW to gate or drain at VSS  1.35     1.23     1.47     1.65
Junction breakdown  12         VNW to VPW                   1.65     1.53     1.77     1.98
==================  =========  ===========================  =======  =======  =======  =============

The fast corner (1.32 V) leaves 0.33 V of bias for each well, so the study sweeps both wells from
0 to 0.33 V and the code refuses a deeper point. The well junctions see VNW - VPW, far below the
12 V junction breakdown (BVNPW and BVPNW), which the specification states for the source and drain
junctions of the same sections.

3. Study
--------

``make bias`` extracts the cells (``signoff extract``) and runs ``python3 -m olive bias``, which
simulates the flat extracted netlists of ``olive_inv_x1``, ``olive_nand2_x1`` and ``olive_ebufn_x2``
(with Z held at each rail in turn while TE_B is high) in ngspice with
the PDK's models. Each run has a folder of its own under ``build/bias/runs``, one ngspice thread
and a fixed seed, and a pool of one worker per core runs them. The figures go to
``build/bias/leakage.csv`` and ``build/bias/delay.csv``, and the tables of section 4 are written
to ``doc/bias_table.rst``. The conditions are listed below.

==============  ==============================================================================
Item            Condition
==============  ==============================================================================
Corners         tt 1.20 V 25 C, ss 1.08 V 125 C, ff 1.32 V 125 C, ff 1.32 V -40 C
Bias points     VPW 0 to -0.33 V and VNW - VDD 0 to +0.33 V in 30 mV steps, every pair (144),
                and the working point, the standby set of the sign-off limits
States          every input combination; a floating output is held at each rail in turn
Leakage         sum of V x I over every pin with a source (VDD, VSS, VPW, VNW, inputs and a
                held output), operating point
Ratio           leakage over the run-set leakage of the same cell, corner and state
Gate share      input-pin current times VDD, over the sum
Delay           50 % to 50 %, at the slew and load of Table C, at the run, working, standby
                and deepest points
==============  ==============================================================================

The inverter's leakage with A low, its off NMOS current, its bias-pin and gate currents and its
ratio at the working point are held within 2 to 5 % of two lone ``sg13_lv_nmos`` and
``sg13_lv_pmos`` devices of the same size in their own decks (``tests/test_bias.py``), and its
delay within 3 % of an inverter built from the same two devices.

4. Results
----------

.. include:: bias_table.rst

5. Leakage floor, bias currents and delay
-----------------------------------------

The figures of this section come from the run named in section 4.

Gate tunnelling sets a floor that no well bias removes. In the run set it is 14 to 91 % of the
leakage at 25 C and 23 to 99 % at -40 C, and at the deepest point 26 to 98 % and 27 to 100 %
(Table B). At the standby point the smallest ratio is 0.617 at 25 C and 0.819 at -40 C, both
on EBUFN X2, whose larger channel leakage leaves the gate current a smaller share. At 125 C the
channel current dominates (gate share 0.00 to 0.26) and the standby ratio is 0.41 to 0.77. The
median standby ratio at the typical corner (Table A) lies above the budget of 0.5, and the gate
current is the reason.

The bias generators deliver the currents of Table B. At 125 C VPW takes 0.4 to 3.9 pA out of a
cell at the standby point, and VNW delivers up to 0.43 nA a cell at the slow corner and 0.59 nA
at the fast corner, the largest on EBUFN X2 with Z held low. Most of the VNW current is the
reverse current of the PMOS junctions, which flows in the run set too while a PMOS drain is low.

The standby delay penalty is given by the ratio columns of Table C. At the standby point a rising
output is 3.5 to 10.0 % slower and a falling output 5.7 to 11.2 % slower than in the run set. The
largest penalties are on the falling edge of NAND2 and the rising edge of EBUFN X2, both at the
slow corner.

6. Not covered
--------------

Magic extracts no well junctions, so the nBuLay to p-well and n-well to substrate junctions are
not in these figures. They add to the VNW and VPW currents. The leakage testbench enters them as
current sources (Olive leakage, section 1).
