Bias generator (frivga_bias)
============================

Design
------

frivga_bias turns the 10 uA that the receiver sinks through the ibias pin into the PMOS gate line vbp, from which the core mirrors its tail currents. The input current passes a PMOS power-down switch and a 20 kohm rppd resistor into a low-voltage cascode NMOS mirror. The resistor lifts the cascode gate line vcn 0.2 V above the mirror gate line vn, so the cascode bias comes from the input current itself and needs no branch of its own. The output leg copies the input six times into the PMOS master, a diode of twelve units (w=5u l=0.5u) whose gate line is vbp. Every unit of the master and of the core carries 5 uA.

The cascode devices run at the density of the mirror devices, so the drains of the two mirror devices (x1 and x2) sit within 25 mV of each other at the three corners. The mirror devices are 1.5 um long, with 3 um2 of gate for every 10 uA, which holds the mismatch of the unit current near 2% sigma. The master's drain sits at its own Vsg, 0.38 to 0.52 V below vdd, while the core's drains sit 0.35 V below vdd. This costs up to 3.4% of unit current at ss_cold.

The input switch is a PMOS with its gate on pd. The pin sits at 0.63 to 0.75 V, where an NMOS switch driven from vdd would have little overdrive at ss_cold.

Ports
-----

======  =========  ====================================================================
Port    Direction  Description
======  =========  ====================================================================
vdd     supply     1.08 to 1.32 V
vss     supply     ground
ibias   input      10 uA sunk from the receiver's bias generator, stopped in power-down
pd      input      1 powers down, CMOS level on vdd
pd_n    input      complement of pd
vbp     output     gate line of the PMOS master, for units of w=5u l=0.5u at 5 uA each
======  =========  ====================================================================

Power-down
----------

With pd high the input switch opens the ibias leg, so the receiver's source stops as well. Two NMOS pulls hold vn and vcn at vss and a PMOS pull holds vbp at vdd, so every branch is off. The switches and pulls are minimum-length devices except the input switch, whose 0.5 um length keeps the leakage of the open leg to a few nA.

On release, the 10 uA charges vn to 90% of its final value in about 6 ns. The 60 uA of the output leg then pulls vbp down against the gate capacitance of the master, the 96 core units and the wire. The core unit current is within 2% of its final value 21 to 27 ns after release over the corners and crossings below. That band corresponds to vbp within about 1% of its final Vsg.

Operating points
----------------

Values at the end of the active interval of the block testbench, with ibias from the testbench mirror.

=============================  ======  =======  ======
Quantity                       tt      ss_cold  ff_hot
=============================  ======  =======  ======
ibias from the source (uA)     9.96    9.80     10.07
ibias pin (V)                  0.688   0.748    0.628
vcn (V)                        0.656   0.724    0.588
vn (V)                         0.460   0.514    0.408
x1, input mirror drain (V)     0.217   0.215    0.222
x2, output mirror drain (V)    0.229   0.217    0.244
vbp (V)                        0.745   0.561    0.944
master Vsg (V)                 0.455   0.519    0.376
NMOS ratio, output / 6 input   1.007   1.001    1.018
core unit / master unit        0.980   0.966    0.995
=============================  ======  =======  ======

Testbench
---------

benches/blocks/bias.sp feeds ibias from a PMOS mirror (w=8u l=2u) whose diode takes an ideal 10 uA, and drives pd and pd_n through two sg13g2_inv_1. The load on vbp is the core's 80-unit tail and the two 8-unit tails of the common-mode amplifier with their drains held at vdd - 0.35 V, and 50 fF of wire. The operating point is taken with pd high, which is the off state of every node. pd is released at 100 ns and asserted again at 1 us, and the run ends at 2 us.

=========  ===========================================================================================
Figure     Definition
=========  ===========================================================================================
unit_ua    current of one core unit, the current of the 96 load units divided by 96, averaged 0.9 to 1 us
supply_ua  vdd pin current plus the current of the ibias source, same window
ibias_ua   current of the ibias source, same window
settle_ns  from the rising 50% crossing of pd_n to the last time the unit current is outside 2% of unit_ua
pd_ua      vdd pin current plus the current of the ibias source, averaged 1.8 to 2 us
=========  ===========================================================================================

The reference diode's own 10 uA, the inverters and the load are supplied from separate sources and are not counted in supply_ua or pd_ua. The testbench is run with::

    signoff sim signoff/frivga.toml bias --corner tt

and likewise with ``--corner ss_cold`` and ``--corner ff_hot``.

Results
-------

Schematic with junction areas and estimated wire loads, from the command above.

==========  =====  =======  ======  ========================
Figure      tt     ss_cold  ff_hot  Target
==========  =====  =======  ======  ========================
unit_ua     4.92   4.74     5.10    5 within about 10%
supply_ua   70.2   68.6     71.6    150 at most
ibias_ua    9.96   9.80     10.07
settle_ns   24.7   25.8     23.8    45 at most
pd_ua       0.001  0.0003   0.046   well under 1
==========  =====  =======  ======  ========================

Scaled to an ibias of exactly 10 uA, the unit current is 1.3% low at tt, 3.3% low at ss_cold and 1.3% high at ff_hot. In power-down at ff_hot, 43 nA of the 46 nA flows from vdd through the vbp pull and the off output leg, and 2.4 nA comes from the ibias source through the open input switch. The load's own leakage (0.11 uA at ff_hot) belongs to the core and is not counted.

Crossings and mismatch
----------------------

The crossings and the mismatch run below were taken with the earlier load of 90 units. The 96-unit load moves settle_ns by under 1 ns at the three corners, as the results table shows.

The testbench was also run at every combination of 1.08 and 1.32 V with -20 and 85 C for each process corner::

    signoff sim signoff/frivga.toml bias --corner tt,ss_cold,ff_hot --at vdd=1.08,1.32 --at temp=-20,85 -j 2

Over these twelve points unit_ua lies between 4.74 and 5.10, supply_ua between 68.6 and 71.6, settle_ns between 21.2 and 27.0 (ss at 85 C and 1.08 V) and pd_ua at or below 0.046. Passives against transistors were run from the deck that signoff writes for ss_cold and ff_hot, with the res and cap sections swapped to bcs and wcs respectively. They gave unit_ua of 4.75 and 5.07 and settle_ns of 24.2 and 23.8.

Thirty mismatch samples at tt, with the kit's mismatch models and fixed seeds, were run with::

    signoff sim signoff/frivga.toml bias --corner tt --samples 30 -j 2

unit_ua has a sigma of 0.105 uA (2.1%) and lies between 4.68 and 5.11. supply_ua has a sigma of 1.3 uA and settle_ns stays between 23.5 and 24.2. The testbench's own source contributes 0.7% sigma of ibias.

Not covered
-----------

The block has no layout, so every figure is from the schematic. No mismatch samples were run at ss_cold or ff_hot, and the loading of vbp by the real core (whose tail drains move during wake-up) is left to the wake-up testbench of the whole amplifier.
