Bias generator (frivga_bias)
============================

Design
------

frivga_bias turns the 10 uA that the receiver sinks through the ibias pin into the PMOS gate line vbp, from which the core mirrors its tail currents. The input current passes a PMOS power-down switch and a 27 kohm rppd resistor to the mirror gate line vn, and from there an 11 kohm rppd resistor to the drain of the input mirror device (x1). The first resistor lifts the cascode gate line vcn 0.27 V above vn, so the cascode bias comes from the input current itself and needs no branch of its own. The second holds x1 about 0.1 V below vn. The output leg is a cascoded mirror into the PMOS master, a diode of twelve units (w=5u l=0.5u) whose gate line is vbp. Every unit of the master and of the core carries 5 uA.

The input leg has no cascode device. In a low-voltage cascode input the mirror gate sits on the cascode's drain, so vn must hold the saturation voltages of both devices. At ff and 85 C vn is 0.41 V against 0.44 V of the two saturation voltages, and no sizing of either device leaves 30 mV to each. The resistor does not saturate, and every device of the block keeps at least 37 mV of Vds - Vdsat at every corner and crossing below. The cost is the exact match of the two mirror drains: x1 sits up to 0.11 V above x2 at ss_cold and level with it at ff. The output mirror device is therefore 12.5u wide, not 12u, so the NMOS ratio stays within 1.00 to 1.04 over the corners. The mirror devices are 1 um long, with 2 um2 of gate for every 10 uA, so vn charges through the 27 kohm in 5 ns. The mismatch of the unit current is near 4% sigma. The master's drain sits at its own Vsg, 0.38 to 0.52 V below vdd, while the core's drains sit 0.35 V below vdd. This costs up to 3.4% of unit current at ss_cold.

The input switch is a PMOS with its gate on pd. The pin sits at 0.64 to 0.80 V, where an NMOS switch driven from vdd would have little overdrive at ss_cold.

The block also carries the wake-up kick on the core's vcmfb line. From release a 4 um PMOS pulls vcmfb down until a 1/16 copy of one second-stage load, its gate on vcmfb, carries more than the 1 uA that a small mirror of vn sinks from node k. The loads then stand at their threshold when the drivers turn on. In operation the copy holds k at vdd, so the kick is off and the block draws 1 uA more. doc/notes/wakeup_dip.rst gives its figures.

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
vcmfb   inout      gate line of the second-stage loads, pulled down by the wake-up kick at release
======  =========  ====================================================================

Power-down
----------

With pd high the input switch opens the ibias leg, so the receiver's source stops as well. Two NMOS pulls hold vn and vcn at vss and a PMOS pull holds vbp at vdd, so every branch is off. The kick's series NMOS is off and its node k is held at vss. The switches and pulls are minimum-length devices except the input switch, whose 0.5 um length keeps the leakage of the open leg to a few nA.

On release, the 10 uA charges vn to 90% of its final value in 4.7 to 5.1 ns. The 60 uA of the output leg then pulls vbp down against the gate capacitance of the master, the 96 core units and the wire. The core unit current is within 2% of its final value 21 to 27 ns after release over the corners and crossings below. That band corresponds to vbp within about 1% of its final Vsg.

Operating points
----------------

Values at the released operating point of the block testbench, with ibias from the testbench mirror.

=============================  ======  =======  ======
Quantity                       tt      ss_cold  ff_hot
=============================  ======  =======  ======
ibias from the source (uA)     9.94    9.73     10.06
ibias pin (V)                  0.726   0.797    0.651
vcn (V)                        0.699   0.778    0.616
vn (V)                         0.428   0.488    0.366
x1, input mirror drain (V)     0.320   0.372    0.266
x2, output mirror drain (V)    0.266   0.264    0.267
vbp (V)                        0.744   0.562    0.942
master Vsg (V)                 0.456   0.518    0.378
NMOS ratio, output / 6 input   1.018   0.996    1.040
core unit / master unit        0.980   0.966    0.995
=============================  ======  =======  ======

Testbench
---------

benches/blocks/bias.sp feeds ibias from a PMOS mirror (w=8u l=2u) whose diode takes an ideal 10 uA, and drives pd and pd_n through two sg13g2_inv_1. The load on vbp is the core's 80-unit tail and the two 8-unit tails of the common-mode amplifier with their drains held at vdd - 0.35 V, and 50 fF of wire. One second-stage load (w=153.6u l=0.3u) with its drain at 0.45 V, a 1.7 pF cap_cmim to that drain and a power-down pull stand on vcmfb, so the kick has a copy to stop on; they have their own supply. The transient starts from the operating point with pd high, which is the off state of every node. pd is released at 100 ns and asserted again at 1 us, and the run ends at 2 us. A separate operating point with pd low, the dc value of its source, gives the saturation margin.

=============  ===========================================================================================
Figure         Definition
=============  ===========================================================================================
sat_margin_mv  least Vds - Vdsat (Vsd - abs(Vdsat) for the master) over the mirrors and the master, released
unit_ua        current of one core unit, the current of the 96 load units divided by 96, averaged 0.9 to 1 us
supply_ua      vdd pin current plus the current of the ibias source, same window
ibias_ua       current of the ibias source, same window
settle_ns      from the rising 50% crossing of pd_n to the last time the unit current is outside 2% of unit_ua
pd_ua          vdd pin current plus the current of the ibias source, averaged 1.8 to 2 us
=============  ===========================================================================================

The line above sat_margin_mv names the device that has the least margin. Vds and Vdsat are the PSP model's own operating-point values vds and vdss, which it gives with the signs turned for the PMOS. The input switch, the power-down pulls and the resistors are left out. A device of the list that the netlist lacks voids the run.

The reference diode's own 10 uA, the inverters and the load are supplied from separate sources and are not counted in supply_ua or pd_ua. The testbench is run with::

    signoff sim signoff/frivga.toml bias --corner tt

and likewise with ``--corner ss_cold`` and ``--corner ff_hot``.

Results
-------

Schematic with junction areas and estimated wire loads, from the command above on commit b47e3ac, with the wake-up kick and its stand-in load on vcmfb. The kick's copy adds about 1 uA to supply_ua.

=============  =====  =======  ======  ========================
Figure         tt     ss_cold  ff_hot  Target
=============  =====  =======  ======  ========================
sat_margin_mv  78.2   101.5    47.5    30 at least
unit_ua        4.96   4.68     5.20    5 within about 10%
supply_ua      72.0   68.8     74.6    150 at most
ibias_ua       9.94   9.73     10.06
settle_ns      23.5   25.6     21.2    45 at most
pd_ua          0.001  0.0003   0.054   well under 1
=============  =====  =======  ======  ========================

The least margin is that of the output mirror device at tt and ss_cold and of the input mirror device at ff_hot. Scaled to an ibias of exactly 10 uA, the unit current is 0.2% low at tt, 3.8% low at ss_cold and 3.5% high at ff_hot. In power-down at ff_hot most of the 54 nA flows from vdd through the vbp pull and the off output leg. The load's own leakage (0.11 uA at ff_hot) belongs to the core and is not counted.

Crossings and mismatch
----------------------

The testbench was also run at the two low-supply hot crossings of crossings/crossings.toml, on the bias block of commit dd881f6 before the wake-up kick joined it (doc/crossings.rst has every crossing on the current block)::

    signoff sim crossings/crossings.toml bias --corner ss_wcs_1v08_85c,ff_bcs_1v08_85c -j 2

===============  ===============  ===============
Figure           ss_wcs_1v08_85c  ff_bcs_1v08_85c
===============  ===============  ===============
sat_margin_mv    66.6             37.8
unit_ua          4.87             5.12
ibias_ua         9.75             9.95
settle_ns        26.3             22.2
pd_ua            0.003            0.048
===============  ===============  ===============

The least margin is the output mirror device's at both. The whole amplifier's block bench benches/blocks/core_op.sp prints the same figure over the bias block and the signal path, with the core's own tail drains in place of the testbench load. Over tt, ss_cold, ff_hot and the two crossings above, at L0 and H3, the least margin of a bias device is 37.3 mV (output mirror, ff_bcs_1v08_85c).

Thirty mismatch samples at tt, with the kit's mismatch models and fixed seeds, were run with::

    signoff sim signoff/frivga.toml bias --corner tt --samples 30 -j 2

unit_ua has a sigma of 0.192 uA (3.8%) and lies between 4.64 and 5.44, and sat_margin_mv lies between 72.2 and 82.9. Mirror devices of 1.5 um, with 29 and 12 kohm, gave 3.3% over 18 samples. The testbench's own source contributes 0.7% sigma of ibias.

Not covered
-----------

The block has no layout, so every figure is from the schematic. The supply and temperature crossings other than the two above were not run on this circuit, and no mismatch samples were run at ss_cold or ff_hot, and the loading of vbp by the real core (whose tail drains move during wake-up) is left to the wake-up testbench of the whole amplifier.
