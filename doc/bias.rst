Bias generator (frivga_bias)
============================

Design
------

frivga_bias turns the 10 uA that the receiver's generator sources into the ibias pin into the PMOS gate line vbp, from which the core mirrors its tail currents. The input current passes a PMOS power-down switch and a 27 kohm rppd resistor to the mirror gate line vn, and from there an 11 kohm rppd resistor to the drain of the input mirror device (x1). The first resistor lifts the cascode gate line vcn 0.27 V above vn, so the cascode bias comes from the input current itself and needs no branch of its own. The second holds x1 about 0.1 V below vn. The output leg is a cascoded mirror into the PMOS master, a diode of twelve units (w=5u l=0.5u) whose gate line is vbp. Every unit of the master and of the core carries 5 uA.

The input leg has no cascode device. In a low-voltage cascode input the mirror gate sits on the cascode's drain, so vn must hold the saturation voltages of both devices. At ff and 85 C vn is 0.41 V against 0.44 V of the two saturation voltages, and no sizing of either device leaves 30 mV to each. The resistor does not saturate, and every device of the block keeps at least 37 mV of Vds - Vdsat at every corner and crossing below. The cost is the exact match of the two mirror drains: x1 sits up to 0.11 V above x2 at ss_cold and level with it at ff. The output mirror device is therefore 12.5u wide, not 12u, so the NMOS ratio stays within 1.00 to 1.04 over the corners. The mirror devices are 1 um long, with 2 um2 of gate for every 10 uA, so vn charges through the 27 kohm in 5 ns. The mismatch of the unit current is near 4% sigma. The master's drain sits at its own Vsg, 0.38 to 0.52 V below vdd, while the core's drains sit 0.35 V below vdd. This costs up to 3.4% of unit current at ss_cold.

The input switch is a PMOS with its gate on pd. The pin sits at 0.64 to 0.80 V, where an NMOS switch driven from vdd would have little overdrive at ss_cold.

The block also carries the wake-up kick on the core's vcmfb line. A copy of one second-stage load at 1/16 of its width (XMD, gate on vcmfb) and a replica diode of a quarter of the copy (XMR) both feed node k, and a 2 uA mirror of vn (XMT) sinks their sum through a PMOS diode (XMG) to node g. A PMOS follower (XMK) with its source on vcmfb and its gate on g pulls vcmfb down from release. While each load carries less than 32 uA, the replica takes the rest of the sink and holds k one replica Vsg below vdd, so g holds the follower on. As the copy takes over the sink, k and g rise and the follower's current falls with the replica's share, reaching zero when the copy carries the whole 2 uA. The kick therefore eases off over its last few nanoseconds and stops on the loads' current, which depends on the sink and the ratio of the copy to the loads, not on how fast vcmfb moves or when vn comes up. k hangs on the replica from release and never floats. The enable device (XME) holds the first edge to 100 to 160 uA, so vcmfb falls over 9 to 20 ns and the common-mode Miller capacitors draw their charge from the outputs slowly.

In operation the copy could carry about 45 uA against the 2 uA sink, so k sits at vdd, the follower is off and the kick draws only the 2 uA. With the first stage off and the outputs at the rail, the follower can only hold vcmfb at the stop, and the loads, whose drains then sit near vdd, carry less than the ladders pull down while the outputs are high, so the start from the rail still recovers (62.4 ns at ss_cold and L0, rail_start). The stop was first set at 16 uA by a 1 uA sink and raised to 32 uA, because at 16 uA the drivers still pulled the outputs to 0.08 V at ss_cold and H0 when they came on (doc/notes/wakeup_dip.rst, step 22). The results below give both.

Ports
-----

======  =========  ====================================================================
Port    Direction  Description
======  =========  ====================================================================
vdd     supply     1.08 to 1.32 V
vss     supply     ground
ibias   input      10 uA sourced into the pin by the receiver's bias generator (current flows into ibias), stopped in power-down
pd      input      1 powers down, CMOS level on vdd
pd_n    input      complement of pd
vbp     output     gate line of the PMOS master, for units of w=5u l=0.5u at 5 uA each
vcmfb   inout      gate line of the second-stage loads, pulled down by the wake-up kick at release
======  =========  ====================================================================

Power-down
----------

With pd high the input switch opens the ibias leg, so the receiver's source stops as well. Two NMOS pulls hold vn and vcn at vss and a PMOS pull holds vbp at vdd, so every branch is off. In the kick a PMOS switch (XSW) cuts the replica from vdd, a PMOS pull (XSK) holds k near vss and an NMOS pull (XSG) holds g at vss. The follower is then on and only its enable is open, so nothing in the kick changes state at release. The pull on k is a PMOS because its gate rises at release and lifts k, where an NMOS gate falling would pull k below vss. The switches and pulls are minimum-length devices except the input switch, whose 0.5 um length keeps the leakage of the open leg to a few nA.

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

benches/blocks/bias.sp feeds ibias from a PMOS mirror (w=8u l=2u) whose diode takes an ideal 10 uA, and drives pd and pd_n through two sg13g2_inv_1. The load on vbp is the core's 80-unit tail with its drains held at vdd - 0.35 V, 50 fF of wire and the common-mode amplifier itself. vcmfb carries that amplifier (frivga_cmfb) and one second stage (frivga_ota2, drivers and Cc switches off), both read from cells/ when the testbench runs. Each output is held at the power-down level of 0.30 V through 208 ohm, so the common-mode loop closes in operation with 720 uA in each load at vocm, while the outputs stay within 15 mV of 0.30 V during the kick. Holding the outputs this stiffly leaves out the brake that the outputs give in the amplifier, where they rise with the loads' current. The network has its own supply. The transient starts from the operating point with pd high, which is the off state of every node. pd is released at 100 ns and asserted again at 1 us, and the run ends at 2 us. A separate operating point with pd low, the dc value of its source, gives the saturation margin, and the control block then sets that dc value high, because the transient's operating point takes a source's dc value where one is given.

=============  ===========================================================================================
Figure         Definition
=============  ===========================================================================================
sat_margin_mv  least Vds - Vdsat (Vsd - abs(Vdsat) for a PMOS) over the mirrors, the master and the kick's
               sink and level-shift diode (XMT, XMG), released
unit_ua        current of one core unit, the current of the 80 load units divided by 80, averaged 0.9 to 1 us
supply_ua      vdd pin current plus the current of the ibias source, same window
ibias_ua       current of the ibias source, same window
settle_ns      from the rising 50% crossing of pd_n to the last time the unit current is outside 2% of unit_ua
pd_ua          vdd pin current plus the current of the ibias source, averaged 1.8 to 2 us
kick_end_ua    current of one second-stage load where the follower's current last falls below 2% of its peak
               between release and the second assertion (the end of the kick)
kick_ns        from the rising 50% crossing of pd_n to the end of the kick
k_min_mv       lowest k between release and the second assertion
=============  ===========================================================================================

The line above sat_margin_mv names the device that has the least margin. Vds and Vdsat are the PSP model's own operating-point values vds and vdss, which it gives with the signs turned for the PMOS. The input switch, the power-down pulls and the resistors are left out, as are the kick's switch and copy, which its sink holds in triode in operation, and its replica and follower, which are off there. A device of the list that the netlist lacks voids the run, and a meas that finds no value voids the figures that use it.

The reference diode's own 10 uA, the inverters, the core load and the common-mode network are supplied from separate sources and are not counted in supply_ua or pd_ua. The testbench is run with::

    signoff sim signoff/frivga.toml bias --corner tt,ss_cold,ff_hot -j 2

Results
-------

Schematic with junction areas and estimated wire loads, from the command above on commit 0bb4451 (2 uA sink, and the common-mode amplifier of the second wake-up mend on vcmfb).

=============  =====  =======  ======  ========================
Figure         tt     ss_cold  ff_hot  Target
=============  =====  =======  ======  ========================
sat_margin_mv  78.2   101.5    47.5    30 at least
unit_ua        4.96   4.68     5.20    5 within about 10%
supply_ua      72.9   69.7     75.5    150 at most
ibias_ua       9.94   9.73     10.06
settle_ns      24.2   26.5     21.8    45 at most
pd_ua          0.002  0.000    0.057   well under 1
kick_end_ua    46.1   32.3     56.7    32 designed
kick_ns        8.2    12.6     5.2
k_min_mv       89     129      101     0 at least
=============  =====  =======  ======  ========================

The least margin is that of the output mirror device at tt and ss_cold and of the input mirror device at ff_hot. The kick's sink and level-shift diode keep 356 to 683 mV and 197 to 437 mV, read from the same operating points in copies of the runs' decks. Scaled to an ibias of exactly 10 uA, the unit current is 0.2% low at tt, 3.8% low at ss_cold and 3.5% high at ff_hot. In power-down at ff_hot most of the 58 nA flows from vdd through the vbp pull and the off output leg. The load's own leakage (0.11 uA at ff_hot) belongs to the core and is not counted. The kick's 2 uA sink is part of supply_ua.

The loads stop at 32 to 57 uA over the three corners, against the 32 uA that the copy ratio and the sink set (16 to 38 uA with the 1 uA sink of commit 6262dbc). Most of the spread comes from the copy's drain, which sits on k, 0.14 to 0.34 V below vdd at the stop, while the loads' drains sit 0.78 to 1.02 V below it, so the short loads carry more than 16 times the copy, most at ff_hot. The earlier kick (commit 94a8ba8) on the same testbench stopped at the end of a race, against the kick with the 1 uA sink of commit 6262dbc::

    signoff sim signoff/frivga.toml bias --corner tt,ss_cold,ff_hot -j 2

with the testbench of commit 6262dbc on the bias cell of commit 94a8ba8 (its saturation margin is void there, since that cell lacks XMT and XMG).

=====================  ===============  ===============  ===============
Figure                 tt               ss_cold          ff_hot
                       before / after   before / after   before / after
=====================  ===============  ===============  ===============
kick_end_ua            105.3 / 28.0     21.2 / 16.2      207.7 / 37.8
kick_ns                2.3 / 12.6       4.6 / 20.2       1.5 / 9.4
k_min_mv               -270 / 93        -260 / 132       -228 / 103
peak kick current, uA  715 / 135        470 / 97         923 / 159
=====================  ===============  ===============  ===============

The peak kick current is the kick_peak meas of the same runs. In the whole amplifier the loads stand lower than on this testbench, because the outputs rise with the loads' current and pull vcmfb back through the Miller capacitors. At tt and H3 they carry 13 to 20 uA from 8 to 16 ns after release, against 8 to 18 uA with the earlier kick (copies of the wakeup decks below that save more nodes).

Wake-up of the whole amplifier with the 1 uA sink, schematic core of commit 94a8ba8, before on commit 94a8ba8 and after on commit 6262dbc, from::

    signoff sim signoff/frivga.toml wakeup --corner tt,ss_cold,ff_hot --at code=3,7 -j 2 --schematic

The time of the lowest common mode after release is read from the runs' wakeup.raw.

=======  ====  ==============  ==============  ==============  ==============  ==============  ==============
Corner   Code  settle_ns       cm_min (V)      cm_min at (ns)  cm_drop (V)     cm_max (V)      out_min (V)
               before / after  before / after  before / after  before / after  before / after  before / after
=======  ====  ==============  ==============  ==============  ==============  ==============  ==============
tt       L3    63.1 / 62.9     0.159 / 0.177   0.9 / 24        0.141 / 0.122   0.475 / 0.483   0.107 / 0.094
tt       H3    70.4 / 69.0     0.124 / 0.104   22 / 22         0.176 / 0.196   0.474 / 0.476   0.079 / 0.067
ss_cold  L3    71.3 / 71.4     0.129 / 0.142   1.5 / 28        0.171 / 0.158   0.487 / 0.491   0.068 / 0.059
ss_cold  H3    76.9 / 75.6     0.074 / 0.063   25 / 25         0.226 / 0.237   0.462 / 0.463   0.045 / 0.039
ff_hot   L3    66.5 / 68.0     0.190 / 0.182   0.6 / 21        0.094 / 0.103   0.492 / 0.506   0.135 / 0.104
ff_hot   H3    52.2 / 52.2     0.167 / 0.133   19 / 19         0.118 / 0.152   0.515 / 0.489   0.111 / 0.090
=======  ====  ==============  ==============  ==============  ==============  ==============  ==============

The dip within 2 ns of release is gone: over the first 10 ns the common mode now stays above 0.285 V at every corner and code, where it fell to 0.13 to 0.19 V before (also read from wakeup.raw). The lowest point now comes when the drivers turn on, 19 to 28 ns after release. That dip is 11 to 34 mV deeper than before at H3, and the lowest single output is 6 to 31 mV lower at every corner and code, because the earlier kick's overshoot had already lifted the outputs when the drivers came on (0.465 V against 0.432 V at tt and H3 16 ns after release, in a copy of the wakeup deck that saves more nodes). The wake-up time moves by at most 1.5 ns, and the highest common mode rises by at most 14 mV (ff_hot and L3) and falls by 26 mV at ff_hot and H3. The start from the rail at ss_cold and L0 settles in 83.6 ns (84.0 ns before) and the power-down current at ff_hot and H3 is 1.563 uA (1.618 uA before), both on the extracted core from::

    signoff sim signoff/frivga.toml rail --corner ss_cold --at code=0
    signoff sim signoff/frivga.toml power --corner ff_hot --at code=7

on commits 6262dbc and 94a8ba8. doc/notes/wakeup_dip.rst gives the wake-up on the extracted core with the 2 uA sink and the second mend of the core.

Crossings and mismatch
----------------------

The testbench was also run at the two low-supply hot crossings of crossings/crossings.toml, on the bias block of commit dd881f6 before the wake-up kick joined it (doc/crossings.rst has every crossing on the block before the kick was rebuilt)::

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

The block has no layout, so every figure is from the schematic. The supply and temperature crossings other than the two above were not run on this circuit, and no mismatch samples were run at ss_cold or ff_hot, and the loading of vbp by the real core (whose tail drains move during wake-up) is left to the wake-up testbench of the whole amplifier. The rebuilt kick was not run on this testbench at the crossings or under mismatch. In the whole amplifier it runs at every crossing (doc/crossings.rst) and under mismatch at ss_cold (doc/mc_wakeup.rst). benches/blocks/core_op.sp does not list the kick's devices, which are off or held in triode by the sink in operation.
