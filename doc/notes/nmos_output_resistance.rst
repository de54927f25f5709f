Loop gain limited by the NMOS output resistance
===============================================

The first cut gave -0.52 dB of gain error at H3 at tt (gain bench, ``signoff sim signoff/frivga.toml gain --corner tt``, on cells that predate the first commit, cc5b447, and are not in the history). The OTA had 43 dB of open-loop gain, estimated from gm and gds of the signal path at the operating point at tt, because the lv NMOS devices reach a gm/gds of only 22 to 28 even at l=1u, and the second stage also drives the 10 kohm ladder. Longer devices raised the gain by less than 2 dB and cost phase margin and wake-up time.

The ladder taps were therefore set slightly below the ideal (R_T - G Rs)/(1 + G), so the ratio makes up the loop-gain error midway between ss_cold and ff_hot, and cells/frivga_ladder.sp still sets them so. With the 15 kohm ladder, gain_error was -0.067 to +0.081 dB over every code and corner on the schematic (``signoff run signoff/frivga.toml`` on commit 8fe2862). On the extracted core of the current circuit it is -0.071 to +0.074 dB (doc/characteristics.rst, from ``signoff run --release signoff/frivga.toml`` on commit 33909b6). The spread between the corners is what set the ladder to 15 kohm (startup_h3.rst).
