Start-up band at H3
===================

The startup row needs the outputs within 1% of vocm and of the code's gain times the input. At H3 the DC output was 1.03% above the gain at ss_cold and 1.14% below it at ff_hot, so those two runs never enter the band (``signoff run signoff/frivga.toml``). Every other code and corner settles, in at most 29 ns after the ramp.

Two causes share the spread. The rppd corner moves R_below by 10% against the fixed 50 ohm source, which moves the H3 gain by 0.46% either way. The open-loop gain of the OTA, estimated from the gm and gds of the four devices in the signal path at the operating point, is 46.7 dB at ss_cold and 44.9 dB at ff_hot, so the loop-gain error at H3 differs by about 1% between the two corners. The taps take out the middle of that error, and the rest is about 0.5% each way. A 1% band therefore needs about 6 dB more open-loop gain at every corner.

Attempts, each run with ``signoff sim signoff/frivga.toml`` on a copy of the cells, with the wakeup bench at ss_cold and ff_hot and code H3 among its runs, reading the final differential output against 200 mV:

=====  ==========================================================  ==============  ==============  ============================================================
No.    Change                                                      ss_cold         ff_hot          Other effect
=====  ==========================================================  ==============  ==============  ============================================================
0      this design                                                 +1.03%          -1.14%
1      first-stage loads and second-stage drivers at l=1u          +1.83%          -0.04%          wake-up 113 to 169 ns, common-mode margin 52 deg
2      first-stage resistors of 80 kohm, pair at l=0.25u           +1.70%          -0.31%          wake-up 86 to 122 ns, common-mode margin 56 deg
3      cascoded first-stage loads with their own bias              +1.45%          -4.41%          the common-mode loop ran out of range, outputs 25 to 37 mV low
4      second-stage drivers at l=0.8u                              +1.29%          -0.90%          none at these points
=====  ==========================================================  ==============  ==============  ============================================================

The percentages of attempts 1 to 4 are before the taps were set again for each change. The figure that matters is the spread between the two corners, 2.17% in this design against 1.87%, 2.01%, 5.86% and 2.18%, so none of them fits a 2% window. A cascoded first stage that keeps the common-mode loop in range, or a second stage whose output resistance does not rest on the lv NMOS, is the next step. The row stays in signoff/pending with this design's figures.
