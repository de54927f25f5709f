Tap gate resistance at ss_cold
==============================

With 2 um NMOS halves in the tap gates, the H3 bandwidth was 29 MHz at ss_cold against 46 MHz at tt, while the loop crossover at ss_cold was above tt's. At 1.08 V and -20 C the NMOS half at the 0.32 V summing node has little overdrive and about 1.3 kohm, which sits in series with the summing-node capacitance and with Cf.

The NMOS halves are now 6 um (ng=2), about 0.5 kohm at ss_cold. The H3 bandwidth at ss_cold is now 46.2 MHz, with the 15 kohm ladder that came later (``signoff run signoff/frivga.toml``, bandwidth_18db).

The 29 and 46 MHz before the fix are from the ac bench at code H3, ``signoff sim signoff/frivga.toml ac --corner ss_cold`` and ``--corner tt``, on the cells with 2 um halves.
