Loop gain limited by the NMOS output resistance
===============================================

The first cut gave -0.52 dB of gain error at H3 at tt (gain bench, ``signoff sim signoff/frivga.toml gain --corner tt``). The OTA had 43 dB of open-loop gain, estimated from gm and gds of the signal path at the operating point at tt, because the lv NMOS devices reach a gm/gds of only 22 to 28 even at l=1u, and the second stage also drives the 10 kohm ladder. Longer devices raised the gain by less than 2 dB and cost phase margin and wake-up time.

The ladder taps now sit slightly below the ideal (R_T - G Rs)/(1 + G), so the ratio makes up the loop-gain error midway between ss_cold and ff_hot. gain_error is within 0.1 dB at every code and corner (``signoff run signoff/frivga.toml``: -0.067 to +0.081 dB). The spread that remains is what set the ladder to 15 kohm (startup_h3.rst).
