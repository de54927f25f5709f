Bandwidth at ss, 1.08 V and 85 C
================================

The closed-loop bandwidth at H3 was 39.3 MHz on the schematic with ss transistors and wcs passives at 1.08 V and 85 C, against 40 MHz, while the three sign-off corners gave 46.2 to 58.3 MHz (``signoff sim signoff/frivga.toml ac --corner ss_cold --at code=7 --at temp=85 --at vdd=1.08`` on the first circuit). The input pair runs near weak inversion, so its gm/Id falls with kT/q when hot, and the wcs Miller capacitor is 10% larger. The same crossing had 92 to 94 deg of differential margin, so margin was traded for bandwidth. The limit on that trade is the H0 margin at ff_hot, where the crossover is highest.

The steps below were each run with ``signoff sim signoff/frivga.toml ac --corner ss_cold --at code=7 --at temp=85 --at vdd=1.08`` and ``signoff sim signoff/frivga.toml loop_dm --corner ff_hot --at code=4`` on the cells of the step.

=====  ===============================================================  ==============  ==================
Step   Change                                                           BW at the       H0 margin at
                                                                        crossing (MHz)  ff_hot (deg)
=====  ===============================================================  ==============  ==================
0      first circuit, Cc_H 0.85 pF                                      39.3            62.1
1      Cc_H 0.71 pF                                                     46.1            57.4
2      as 1, drivers and loads 20% wider (720 uA a side)                45.3            60.4
3      as 2, Cc_H 0.67 pF                                               47.5            58.9
4      as 3, H zero resistor 8 um (1.1 kohm)                            46.1            62.0
5      as 4, Cc_H 0.64 pF, zero resistor 9 um                           47.8            61.6
6      as 5 with the new common-mode amplifier, zero resistor 12.5 um   47.4            60.4
=====  ===============================================================  ==============  ==================

The built circuit is step 6: Cc_H of 0.64 pF (cap_cmim 20.6 x 20.6 um), a zero resistor of 12.5 um of rppd (1.7 kohm with the switch), and drivers and loads of 86.4 um and 153.6 um. The second stage draws 720 uA a side, and the active power at tt is 2.61 mW (``signoff sim signoff/frivga.toml power --corner tt``). The own row bandwidth_18db_hot_low_supply in signoff/frivga.toml keeps the crossing in every run. On the extracted core the crossing reads 46.65 MHz, against 47.27 MHz for the same cells as schematics without wire estimates (doc/notes/extraction.rst).
