Output dip at wake-up
=====================

In power-down the drivers, the loads and the common-mode amplifier are off, vcmfb is held at vdd, and the outputs rest near the driver's 0.30 V through the ladders. At release the bias block brings vbp down over about 20 ns, and the first stage, the drivers and the common-mode amplifier come up with it. Three things decide how the outputs get from the power-down level to their final values.

* The kick's edge. A wake-up kick in frivga_bias pulls vcmfb from vdd to the loads' threshold at release, so the loads are up before the drivers. The common-mode Miller capacitors hold about 0.78 V in power-down against 0.02 V in operation, so that edge draws their charge from the outputs. With the first kick this was the lowest point at the L codes, 0.136 V at ss_cold and L3 1.6 ns after release.
* The drivers' turn-on. At the H codes the first stage's common mode overshoots when its tail comes up, because the midpoint of its sense resistors lags the outputs by about 7 ns, and the drivers then carry about twice their final current for a few nanoseconds. The outputs fell to 0.032 V at ss_cold and H0 about 25 ns after release.
* The sense kick. The common-mode amplifier's tail nodes rise from about 0.33 V to 0.91 V when its tails come up, and the pair's gate capacitance couples that rise into sense, which the sense resistors hold for 20 kohm times the bypass and gate capacitance. At ss_cold and H3 sense read 125 to 184 mV above the true common mode 25 ns after release, so the error amplifier first held the loads back during the drivers' dip and then let the common mode creep up to vocm with a time constant of 9 to 17 ns. That creep, not a ring, set the 1% wake-up time.

After a gap from operation, nodes that nothing reset in power-down kept their history: o1p was still at 0.178 V after 500 ns, and the Cc plates kept the last burst's differential offset.

Mend
----

* frivga_cmfb returns half of each Miller capacitor through an NMOS cascode on the error amplifier's output mirror (XMC, source s), whose gate sits 0.25 V above the mirror's on a 7 kohm rppd in the diode's drain. s rests at vss in power-down and at about 0.2 V in operation, so its capacitors draw little charge at release, while the half on vcmfb stays as the brake that holds the outputs before the error amplifier is up. The reference mirror carries the same cascode, so both mirrors lose the same share to their lower Vds and the output common mode stays within 0.3 mV of vocm at the three corners.
* The sense bypass is 11.3 um a side instead of 16 um, which shortens the sense kick, and a keep-alive of about 0.2 uA on each tail in power-down (XKS, XKR, w=0.3u l=36u, drawn 36 um long to meet LU.a; the whole run below had 40 um) holds the tail nodes at about 0.62 V at ss_cold (0.33 V without it), so they rise 0.29 V less at release and the sense kick at ss_cold and H3 falls from 192 to 125 mV 25 ns after release (schematic copies).
* frivga_ota1 carries a 12 um bridge capacitor across each sense resistor, so its midpoint follows a fast common-mode rise, and pulls o1p and o1n to vss in power-down. frivga_ota2 ties each Miller plate to its own output in power-down. Every release then starts from one state whatever the gap and the last burst were. Plates pulled to vss instead shared their charge with the outputs at release (step 13).
* The kick in frivga_bias stops on the loads' current: a 1/16 copy of one load and a replica diode share a 2 uA sink from vn, and a follower hung from the replica eases off as the copy takes the whole sink, with each load at 32 uA by design (32 to 57 uA on the bias bench, doc/bias.rst). The enable holds the first edge to about 100 to 160 uA, so vcmfb falls over 9 to 20 ns and the Miller charge leaves the outputs slowly.

No RC delay times the release. With both outputs started at vdd at ss_cold and L0 the amplifier still returns to vocm (rail_start), and the power-down current at ff_hot is 2.07 uA against the 3 uA target (1.99 uA with the 40 um keep-alive of the run below, 1.62 uA before).

Figures
-------

Before is the circuit of commit 94a8ba8 and after that of commit 0bb4451, both with the extracted core. The wake-up figures before are from ``signoff run signoff/frivga.toml`` on commit 103b2bd, whose circuit is that of 94a8ba8, and the burst figures before from ``signoff sim signoff/frivga.toml burst --corner tt,ss_cold,ff_hot --at code=0,3,4,7`` on commit 6e1a70f, which carries the same circuit. The figures after are from ``signoff run signoff/frivga.toml`` on commit 0bb4451. The burst bench runs at the code with -200 mV of output, powers down for 0.2 us and releases with +200 mV. Lowest and highest are the output common mode after release.

From the DC power-down state (wakeup bench):

=========  ====  ==================  ==================  ==================  ==================
Corner     Code  Lowest CM (V)       Highest CM (V)      Lowest output (V)   Wake-up (ns)
                 before / after      before / after      before / after      before / after
=========  ====  ==================  ==================  ==================  ==================
tt         L3    0.164 / 0.281       0.490 / 0.522       0.101 / 0.187       63.2 / 52.1
tt         H3    0.110 / 0.223       0.486 / 0.529       0.073 / 0.141       68.7 / 59.4
ss_cold    L3    0.136 / 0.275       0.504 / 0.484       0.063 / 0.176       71.6 / 59.3
ss_cold    H0    0.068 / 0.199       0.463 / 0.524       0.032 / 0.072       74.1 / 70.5
ss_cold    H3    0.065 / 0.196       0.469 / 0.520       0.042 / 0.111       73.8 / 55.3
ff_hot     L3    0.193 / 0.260       0.500 / 0.486       0.127 / 0.168       68.7 / 67.0
ff_hot     H3    0.150 / 0.220       0.513 / 0.525       0.103 / 0.143       52.5 / 60.2
=========  ====  ==================  ==================  ==================  ==================

After a 0.2 us gap from operation (burst bench):

=========  ====  ==================  ==================  ==================  ==================
Corner     Code  Lowest CM (V)       Highest CM (V)      Lowest output (V)   Wake-up (ns)
                 before / after      before / after      before / after      before / after
=========  ====  ==================  ==================  ==================  ==================
tt         L3    0.131 / 0.274       0.556 / 0.515       0.069 / 0.181       73.7 / 51.3
tt         H3    0.079 / 0.216       0.517 / 0.521       0.055 / 0.135       56.0 / 60.8
ss_cold    L3    0.105 / 0.263       0.540 / 0.479       0.049 / 0.164       69.4 / 58.5
ss_cold    H0    0.068 / 0.185       0.512 / 0.533       0.030 / 0.064       52.8 / 72.8
ss_cold    H3    0.058 / 0.183       0.515 / 0.529       0.039 / 0.101       53.3 / 71.6
ff_hot     L3    0.170 / 0.257       0.537 / 0.486       0.112 / 0.166       80.1 / 66.9
ff_hot     H3    0.135 / 0.217       0.518 / 0.522       0.093 / 0.141       51.9 / 60.3
=========  ====  ==================  ==================  ==================  ==================

The common mode now falls at most 0.104 V below its power-down level from the DC state and 0.099 V after the gap (ss_cold and H3), against 0.235 and 0.237 V before, and never rises above 0.534 V. The dip at the kick's edge is gone: at the L codes the common mode stays within 0.03 V of its power-down level. The lowest point at the H codes still comes when the drivers turn on, 20 to 25 ns after release. The longest wake-up from the DC state fell from 74.1 to 70.5 ns (ss_cold and H0). After the gap the H codes at ss_cold take longer than before (72.8 ns against 52.8 ns). That case was not traced further, and it stays under the 100 ns limit.

What is left
------------

The tables above are of commit 0bb4451. The common-mode amplifier's shorter cascodes and larger bypass (doc/notes/common_mode_loop_margin.rst) then shortened every wake-up and burst at the sign-off corners to at most 48.2 and 52.9 ns, so wakeup_60ns is met. What is left on that circuit (``signoff run signoff/frivga.toml`` on commit ca4f689):

* wakeup_out_min and burst_out_min: the lowest single output at ss_cold and H0 is 0.098 V from the DC state and 0.087 V after the gap (0.072 and 0.064 V on commit 0bb4451). It is outn during the drivers' dip.
* wakeup_cm_window_low and burst_cm_window_low: the loads at the kick's stop lift the outputs into 0.35 to 0.55 V before the drivers come on, so every dip after that counts against the window. The lowest figure is 0.257 V from the DC state and 0.242 V after the gap (ss_cold and H3), and even the L codes, whose dip is under 0.01 V, read 0.31 to 0.33 V.

These rows stand in signoff/pending with their figures and the attempts below.

Attempts
--------

Steps 1 to 10 were simulated in hand-run decks on a scratch copy of the schematic core (not the extracted one), with the wakeup bench's fixture, at tt, ss_cold and ff_hot and at L3 and H3. Figures are the lowest output common mode after release and the wake-up time. Steps 1 and 2 were made before the kick, steps 3 to 9 on the circuit of commit cd2263f. Step 10 was run with ``signoff sim signoff/frivga.toml wakeup --corner tt,ss_cold --at code=7 -j 2 --schematic`` on the circuit of commit 6262dbc with the two sizes changed. Steps 11 to 22 belong to the second mend. They were run on the schematic cells of commit 94a8ba8 with each change added in turn, in hand-run copies of the wakeup and burst decks that save the inner nodes, at ss_cold and L3 and H3 unless a line says otherwise, and the loops and start-up they name with ``signoff sim ... --schematic`` on the same cells.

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
11      half of each common-mode Miller capacitor returned through an     L3 cm_drop 0.134 V, but wake-up 88.6 ns at L3 and 89.9 ns at
        NMOS cascode, both error amplifier mirrors cascoded on both       H3 and the common-mode margin at ff_hot and L3 down from 58.8
        sides                                                             to 51.5 deg: the cascode's 1 mS on 0.86 pF is a pole near
                                                                          185 MHz; with a quarter on the cascode, L3 cm_drop 0.155 V
12      first-stage sense resistors halved to 20 kohm a side              H3 lowest CM 0.131 V (0.074 V before), but the open-loop gain
                                                                          falls 0.9 dB and the H3 start-up ends 0.4% lower
13      first stage and the four Cc plates pulled to vss in power-down    L3 lowest CM 0.109 V against 0.129 V: at release the Cc_L plate
                                                                          at 0 V shares its charge with the output it joins
14      matched 20 kohm and 0.77 pF network on the error amplifier's      highest CM 0.539 to 0.570 V and wake-up 89 to 91 ns: the kicks
        vocm input                                                        that the two tails give their gates do not match
15      resistor of 75, 150 or 300 kohm from sense to vocm                wake-up 76 to 92 ns, worse than without
16      output sense resistors halved to 20 kohm a side, with the         wake-up 46.6 and 48.1 ns at H3 and L3, but the H3 start-up ends
        bypass at 16 um and at 11.3 um                                    1.66% low at ff_hot with step 12, and 1.08% low with this alone
17      sense bypass of 16, 11.3, 8 and 5.7 um at 40 kohm                 wake-up 90, 54 to 65, 62 to 69 and 80 to 88 ns over L3 and H3;
                                                                          11.3 um kept
18      bridge capacitor of 10, 12 or 14 um across each first-stage       H3 cm_drop 0.167, 0.159 and 0.147 V; the H0 margin at ff_hot
        sense resistor                                                    falls from 62.1 to 56.7 deg with 14 um (schematic); 12 um kept
19      the bypass and bridge of steps 17 and 18 without the split of     L3 cm_drop 0.172 V and H3 0.182 V, against 0.136 and 0.159 V
        the Miller capacitors                                             with it; the split is kept
20      cascodes on the mirror outputs only                               no device in triode (the diode side's cascodes sat 78 to 147 mV
                                                                          below Vdsat), output common mode still within 0.3 mV of vocm;
                                                                          wake-up 54.5 and 62.8 ns at L3 and H3
21      keep-alive of about 0.2 uA on each common-mode amplifier tail     wake-up 52.5 ns at H3 against 62.8 ns, H3 cm_drop 0.116 V,
        in power-down (w=0.3u l=40u)                                      power-down current at ff_hot 2.05 against 1.34 uA
22      kick that stops on the loads' current, at 16, 24 and 32 uA        ss_cold H3 lowest output 0.095, 0.110 and 0.122 V, L3 cm_drop
                                                                          0.038, 0.025 and 0.015 V, highest CM at ff_hot and H3 0.508,
                                                                          0.513 and 0.520 V; 32 uA kept
======  ================================================================  ============================================================

The circuit as built carries steps 11 (with the cascodes of step 20), 13 (plates to their outputs), 17 (11.3 um), 18 (12 um), 21 and 22 (32 uA). Steps 12 and 16 were dropped because the start-up row at H3 has no room for the open-loop gain they cost (doc/notes/startup_h3.rst).
