Output dip at wake-up
=====================

In power-down the drivers, the loads and the common-mode amplifier are off, vcmfb is held at vdd, and the outputs rest near the driver's 0.30 V through the ladders. At release the first stage comes up with vbp and turns the second-stage drivers on within a few nanoseconds, while the loads are still off, because vcmfb must fall one PMOS threshold and the load overdrive through about 2.5 pF (the common-mode Miller capacitors and the load gates) with only the error amplifier's tail current. With 720 uA a side into 0.5 pF, the drivers pulled both outputs to ground, and the common-mode loop then overshot vocm and rang. At an H code the Cc_L switches also turned off at release, since power-down held code L0, and their channel charge pulled the outputs down before any current flowed.

Mend
----

Two changes remove most of the race without a delay that times the release.

* frivga_bias carries a wake-up kick on vcmfb (XMD, XMS, XMK, XME, XSK). From release a PMOS pulls vcmfb down until a 1/16 copy of one second-stage load (XMD, gate on vcmfb) carries more than a 1 uA sink (XMS, on the bias line vn). The loads then stand at their threshold before the drivers turn on, and the kick stops. In operation the copy holds k at vdd, so the kick is off and draws only the 1 uA. With the first stage off and the outputs at the rail, the kick can only hold the loads near 16 uA, below the ladders' pull-down of about 50 uA, so the latch-up case of design review item 4 still recovers (rail bench, 1 us limit). This kick stopped at the end of a race and has since been rebuilt to stop on the loads' current. doc/bias.rst describes the new kick and gives its figures.
* The control logic holds both Cc selects low in power-down. The selected switch then turns on at release, which lifts the outputs a little, where a switch turning off pulled them down.

Figures
-------

Before is the circuit of commit cd2263f and after the circuit of commit 103b2bd, which also carries the bias block with a resistor in its input leg and the short common-mode amplifier pair (doc/bias.rst, design review), both with the extracted core, from ``signoff sim signoff/frivga.toml wakeup --corner tt,ss_cold,ff_hot --at code=0,1,2,3,4,5,6,7``. Lowest and highest are the output common mode after release, and the power-down level is 0.300 V at tt and ss_cold and 0.285 V at ff_hot.

=========  ====  ==================  ==================  ==================  ==================
Corner     Code  Lowest CM (V)       Highest CM (V)      Lowest output (V)   Wake-up (ns)
                 before / after      before / after      before / after      before / after
=========  ====  ==================  ==================  ==================  ==================
tt         L3    0.015 / 0.164       0.539 / 0.490       0.006 / 0.101       87.3 / 63.2
tt         H3    0.000 / 0.110       0.545 / 0.486       0.000 / 0.073       66.6 / 68.7
ss_cold    L3    0.011 / 0.136       0.530 / 0.504       0.003 / 0.063       94.7 / 71.6
ss_cold    H0    -0.009 / 0.068      0.533 / 0.463       -0.019 / 0.032      70.5 / 74.1
ss_cold    H3    -0.005 / 0.065      0.533 / 0.469       -0.009 / 0.042      70.8 / 73.8
ff_hot     L3    0.024 / 0.193       0.559 / 0.500       0.011 / 0.127       81.9 / 68.7
ff_hot     H3    0.006 / 0.150       0.556 / 0.513       0.005 / 0.103       62.9 / 52.5
=========  ====  ==================  ==================  ==================  ==================

The longest wake-up fell from 94.7 ns to 74.1 ns, and it now comes from a smooth approach rather than a graze of the band by a slow ring. The overshoot stays under 0.515 V at every code and corner. The dip is 0.13 to 0.19 V deep at tt and ff_hot and 0.16 to 0.24 V at ss_cold, against 0.26 to 0.31 V before. The kick alone, on the circuit of commit 776e5f8, gave within 3 ns of these figures (worst 76.5 ns).

Under mismatch (``make mc MC_SET=wakeup``, commit e7c70c6, doc/mc_wakeup.rst), 200 samples settle to their own final values in 66.9 to 70.0 ns at tt and H3, 68.9 to 74.5 ns at ss_cold and L3 and 72.4 to 75.7 ns at ss_cold and H3, and every sample settles. The lowest common mode spreads by a sigma of 3 to 5 mV about the nominal figures above (0.057 to 0.075 V at ss_cold and H3). The final values miss the 2% check in 75 to 141 of the 200 samples, from the input offset (signoff/pending, final_dm_band_under_mismatch).

What is left
------------

The remaining dip comes when the drivers turn on, about 20 ns after release. The loads stand at their threshold by then but still need 0.15 to 0.25 V more on vcmfb, and the first stage's common mode overshoots (o1p reaches 0.54 V against 0.47 V final at ss_cold and H3), because the midpoint of its rppd sense resistors follows the outputs with a time constant of about 5 ns. For a few nanoseconds the drivers carry about twice their final current, which the error amplifier cannot match. The own rows wakeup_60ns, wakeup_cm_drop, wakeup_cm_window_low and wakeup_out_min are therefore missed at ss_cold and at the H codes, and stand in signoff/pending with the figures above.

Attempts
--------

Each attempt was simulated in hand-run decks on a scratch copy of the schematic core (not the extracted one), with the wakeup bench's fixture, at tt, ss_cold and ff_hot and at L3 and H3. Figures are the lowest output common mode after release and the wake-up time. Steps 1 and 2 were made before the kick, steps 3 to 9 on the circuit of commit cd2263f. Step 10 was run with ``signoff sim signoff/frivga.toml wakeup --corner tt,ss_cold --at code=7 -j 2 --schematic`` on the circuit of commit 6262dbc with the two sizes changed.

======  ================================================================  ============================================================
Step    Change                                                            Result
======  ================================================================  ============================================================
1       10 kohm and 1.0, 0.5 or 0.3 pF on the first-stage tail gate       lowest CM 0.21 V, wake-up 99 to 121 ns, recorded in b83765e
        (an RC delay of the drivers)                                      on the circuit with a 1 kohm common-mode amplifier
2       twice the error amplifier's tail current                          lowest CM 0.003 to 0.058 V, recorded in b83765e
3       share of 50, 75 and 90% of the loads, biased from a replica of    lowest CM unchanged (0.015 to 0.019 V at tt and L3), wake-up
        the drivers on frivga_ota1's midpoint                             100 to 159 ns at tt: the share's gate must fall one threshold
                                                                          before any share current flows, about 8 ns behind the drivers
4       kick on vcmfb with code L0 in power-down                          0.06 to 0.08 V at the H codes, from the Cc_L switch turning
                                                                          off at release; led to both Cc selects low in power-down
5       clamp of each output at about 0.2 V through an NMOS from vcmfb,   lowest CM 0.002 to 0.045 V: its reference comes up with vbp,
        referenced by a diode and rppd from vbp                           too late for the drivers
6       kick that holds the loads at 80 or 90% of a replica of the        lowest CM 0.05 to 0.06 V at ss_cold and H3, no better than
        drivers from below, alone and beside the threshold kick           the threshold kick
7       stronger and longer kick PMOS (8 or 16 um, l=1 um)                lowest CM 0.09 to 0.16 V at ss_cold and H3, but overshoot to
                                                                          0.62 to 0.78 V at ff_hot and H3
8       stop point of the kick raised to 32 and 64 uA of load current     lowest CM 0.082 and 0.089 V at ss_cold and H3, against 0.073 V
                                                                          for the kept kick on the same copy, and overshoot to 0.546 V
                                                                          at tt and H3 with 64 uA
9       error amplifier tails twice and four times as wide, beside the    lowest CM 0.099 and 0.107 V at ss_cold and H3, wake-up 83 to
        kept kick                                                         88 ns there, final common mode 1.3 to 1.9 mV further off vocm
10      kick that stops on the loads' current (doc/bias.rst) with a       lowest CM 0.121 and 0.076 V at tt and ss_cold and H3, against
        1.5 uA sink in place of 1 uA and a 1.2 um enable                  0.104 and 0.063 V with the committed sizes and 0.124 and
                                                                          0.074 V for the earlier kick
======  ================================================================  ============================================================

The kick of 4 um at l=0.13 um with the 16 uA stop point was kept then, and later rebuilt as in step 10 with the committed sizes. The mends left are inside the drawn core: a first-stage common mode that does not overshoot (for example a capacitor across each sense resistor, which loads the second pole) or a share of the loads whose gate is held near threshold in the same way as vcmfb. Both change frivga_core's layout and are left for its next layout change.
