Start-up band at H3
===================

The startup row needs the outputs within 1% of vocm and of the code's gain times the input. With a 10 kohm ladder, the DC output at H3 was 1.03% above the gain at ss_cold and 1.14% below it at ff_hot, so those two runs never entered the band (``signoff run signoff/frivga.toml`` on commit c2b84cb, whose cells are those of the first commit, cc5b447).

Two causes shared the 2.17% spread. The rppd corner moves R_below by 10% against the fixed 50 ohm source, which moved the H3 gain by 0.46% either way. The open-loop gain of the OTA, estimated from the gm and gds of the four devices in the signal path at the operating point, was 46.7 dB at ss_cold and 44.9 dB at ff_hot, so the loop-gain error at H3 differed by about 1% between the two corners.

Four changes to the OTA were tried first, each run with ``signoff sim signoff/frivga.toml`` on a copy of the cells, with the wakeup bench at ss_cold and ff_hot and code H3 among its runs. The table gives the final differential output against 200 mV, before the taps were set again for the change, so the spread between the corners is the figure that matters.

=====  ==========================================================  ==============  ==============  ============================================================
No.    Change                                                      ss_cold         ff_hot          Other effect
=====  ==========================================================  ==============  ==============  ============================================================
0      first cut, 10 kohm ladder                                   +1.03%          -1.14%          spread 2.17%
1      first-stage loads and second-stage drivers at l=1u          +1.83%          -0.04%          spread 1.87%, wake-up 113 to 169 ns, common-mode margin 52 deg
2      first-stage resistors of 80 kohm, pair at l=0.25u           +1.70%          -0.31%          spread 2.01%, wake-up 86 to 122 ns, common-mode margin 56 deg
3      cascoded first-stage loads with their own bias              +1.45%          -4.41%          the common-mode loop ran out of range, outputs 25 to 37 mV low
4      second-stage drivers at l=0.8u                              +1.29%          -0.90%          spread 2.18%
5      15 kohm ladder, taps unchanged in ratio                     +2.72%          +0.93%          spread 1.79%, H0 margin 59 deg at ff_hot
=====  ==========================================================  ==============  ==============  ============================================================

The fix was the fifth change, in commit f82dfe4. A 15 kohm ladder takes the rppd share down to 0.31% and loads the second stage less. The taps were then set on the DC outputs midway between ss_cold and ff_hot, and Cf_H was raised to 54 fF, which brought the H0 margin at ff_hot back to 62 deg (phase_margin_dm, ``signoff run signoff/frivga.toml`` on commit f82dfe4). H3 then ended 0.94% above the gain at ss_cold and 0.79% below it at ff_hot (final_dm of the startup bench in the same run), inside the band but with little margin. More open-loop gain is what would widen it.

Open-loop gain
--------------

A run of the two ladders with an ideal amplifier (an operating point in a scratch deck, not kept in the project) put the passive share of the spread at 0.60%: the H3 gain of the ladders alone was 8.338 at ss_cold and 8.289 at ff_hot. The other 1.1% was the loop-gain error, so about 10 dB more open-loop gain would bring the spread near 1% and let the corners use half of the band. Three changes were tried on the circuit with the 20% wider second stage of commit b03b3c1, each with ``signoff sim signoff/frivga.toml startup --corner ss_cold,ff_hot --at code=7`` and ``loop_dm --corner ff_hot --at code=4`` on the cells of the change, before any tap was set again.

=====  ======================================================================  ========  ========  ======  ==================================================
No.    Change                                                                  ss_cold   ff_hot    Spread  Other effect
=====  ======================================================================  ========  ========  ======  ==================================================
6      cascoded second-stage loads (w=76.8u l=0.13u) on a new bias line        +1.79%    +0.15%    1.65%   about 2 dB more gain; final common mode 5.7 mV low
                                                                                                           at ss_cold, outside the 1% band
7      as 6, drivers and first-stage loads at l=0.7u                           +2.17%    +0.71%    1.46%   H0 margin 55.1 deg at ff_hot
8      as 6, input pair at l=0.28u                                             +1.98%    +0.39%    1.59%   H0 margin 57.4 deg at ff_hot
=====  ======================================================================  ========  ========  ======  ==================================================

None of them came near 10 dB. The cascodes help least at ss_cold, where they leave the loads the least headroom, and the longer devices cost the margin that the bandwidth at the hot slow crossing needs (bandwidth_hot_corner.rst). All three were dropped. The H3 tap was then set again in commit b03b3c1, and H3 ended 0.86% above the gain at ss_cold, 0.19% above at tt and 0.85% below at ff_hot on the schematic (``signoff sim signoff/frivga.toml startup --corner tt,ss_cold,ff_hot --at code=7``, recorded in commit b83765e), inside the band but using 86% of it, not half. On the extracted core H3 ended 0.86% above the gain at ss_cold, 0.19% above at tt and 0.84% below at ff_hot (final_dm 201.72, 200.38 and 198.33 mV in ``signoff run signoff/frivga.toml`` on commit 7ec1b29, which recorded the mismatch sweeps). These are the latest recorded figures of the spread, and they stand in signoff/pending with these attempts.
