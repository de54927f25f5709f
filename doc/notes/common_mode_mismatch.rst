Output common mode under mismatch
=================================

Over 24 mismatch samples at ss_cold and H3 the final common mode spread from 0.427 to 0.461 V, a sigma of 7.2 mV against the start-up band of 4.5 mV (``signoff sim signoff/frivga.toml wakeup startup --corner ss_cold --at code=7 --samples 24 --seed 11`` on the cells before the change). The error amplifier compared a 0.6 divider of the outputs with the same divider of vocm, through 2.5 kohm of degeneration and three mirrors of 16, 16 and 2.55 um2. A current offset of the mirrors needed about 3.7 mV at the divided inputs, or 6 mV at the outputs. The reference network also drew 4.1 to 4.9 uA from vocm through the receiver's 1 kohm.

The amplifier now compares the outputs with vocm directly. The sense is two 40 kohm bars with their bypass capacitors, and vocm goes to a pair gate, so the pin carries no current and the divider's gain of 0.6 is gone. The pair was w=64u l=1u with 0.45 kohm of degeneration through the steps below, which left the tails 7 mV out of saturation at ss_cold. Since commit 103b2bd it is w=128u l=0.5u, the same 64 um2 a side with a lower Vsg, and 2 kohm between the sources takes back its higher gm, so the tails keep 43 mV at ss_cold (``signoff sim signoff/frivga.toml core_op --corner ss_cold --at code=0,7 --schematic``) and phase_margin_cm stays at 57.7 deg or more. The common-mode sigma over 200 wake-up samples at H3 rose from 1.48 to 1.62 mV at tt and from 1.50 to 1.68 mV at ss_cold (doc/mc.rst, commit 7ec1b29, against doc/mc_wakeup.rst, commit e7c70c6). The NMOS mirrors are 64 um2 each. The reference network and its eleven bars are gone.

Each step below was run with ``signoff sim signoff/frivga.toml wakeup --corner ss_cold --at code=7 --samples 24 --seed 11`` (the sigma) and with ``loop_cm`` and ``wakeup`` at tt, ss_cold and ff_hot, codes L3 and H3, on the cells of the step.

=====  ===================================================================  ===========  =============  ==============
Step   Change                                                               CM sigma     Worst CM       Worst wake-up
                                                                            (mV)         margin (deg)   (ns)
=====  ===================================================================  ===========  =============  ==============
0      divider of 0.6, 2.5 kohm, mirrors 16, 16 and 2.55 um2                7.2          80.4           84.3
1      direct compare, pair 32u/1u, 1 kohm, NMOS mirrors 64 um2,            2.18         66.0           83.8
       Miller capacitors 0.73 pF
2      as 1, PMOS mirror w=32u l=1.2u (38 um2)                              not run      63.4           100.8
3      as 1, 0.45 kohm                                                      1.96         62.1           82.7
4      as 3, pair 64u/1u, bypass 0.38 pF                                    1.55         49.0           89.7
5      as 4, Miller capacitors 0.86 pF (built)                              1.55         59.9           84.5
=====  ===================================================================  ===========  =============  ==============

Step 2 was dropped because the larger PMOS mirror slows the pg node and the wake-up. With step 5 the nominal final common mode is 0.4490 to 0.4501 V at the three corners (``signoff sim signoff/frivga.toml wakeup --corner tt,ss_cold,ff_hot --at code=3,7``), and 3 sigma is 4.7 mV, just over the 4.5 mV band. The 200-sample sweeps of ``make mc`` on the extracted core give a sigma of 1.48 mV at tt and 1.50 mV at ss_cold, with the final common mode from 0.4443 to 0.4533 V (doc/mc.rst).

Differential offset
-------------------

The same 24 samples give a final differential output of 186.0 to 224.3 mV, a sigma of 9.9 mV, unchanged by the steps above. It is the OTA's input offset, about 1.1 mV sigma from the input pair (160 um x 0.2 um a side) and the first-stage loads (24 um x 0.5 um), times the noise gain of 8.9 at H3. Three changes were tried against it, each with ``signoff sim signoff/frivga.toml ac --corner ss_cold --at code=7 --at temp=85 --at vdd=1.08`` and ``loop_dm --corner ff_hot --at code=4``:

=====  ==========================================================  ==============  ==================
Step   Change                                                      BW at the       H0 margin at
                                                                   crossing (MHz)  ff_hot (deg)
=====  ==========================================================  ==============  ==================
1      input pair 1.5 times wider (240 um a side)                  54.6            53.6
2      as 1, Cc_H 0.75 pF                                          46.8            58.4
3      first-stage loads w=34u l=0.7u (twice the area)             49.0            57.3
=====  ==========================================================  ==============  ==================

Each costs the differential margin that the bandwidth at the hot slow crossing needs, and step 3 also moves the second-stage current by 30% because the loads no longer match the drivers' length. Keeping the final value within 2% of 200 mV at 3 sigma would need about 0.15 mV of input offset sigma, some 50 times the pair's area, so the final-value band of the wakeup and startup benches is out of reach under mismatch with this architecture. The nominal circuit is unchanged, the input-referred offset is stated in the datasheet, and the samples outside the band are recorded in doc/mc.rst. There, 200 samples at tt and at ss_cold on the extracted core give a final differential output of 171.8 to 226.9 mV, a sigma of 10.2 mV at both corners, or 1.15 mV at the input.
