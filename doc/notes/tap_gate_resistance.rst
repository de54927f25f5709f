Tap gate resistance at ss_cold
==============================

With 2 um NMOS halves in the tap gates, the H3 bandwidth was 29 MHz at ss_cold against 46 MHz at tt, while the loop crossover at ss_cold was above tt's. At 1.08 V and -20 C the NMOS half at the 0.32 V summing node has little overdrive and about 1.3 kohm, which sits in series with the summing-node capacitance and with Cf.

The NMOS halves were made 6 um (ng=2), about 0.5 kohm at ss_cold, and cells/frivga_ladder.sp still has them. With them and the 15 kohm ladder that came later, the H3 bandwidth at ss_cold was 46.2 MHz on the schematic (``signoff run signoff/frivga.toml`` on commit 8fe2862, bandwidth_18db). The current circuit, whose closed-loop bandwidth was raised for the hot slow corner in commit b03b3c1, reads 54.27 MHz at ss_cold on the extracted core (README results, run (a), ``signoff run --release signoff/frivga.toml`` on commit 33909b6).

The 29 and 46 MHz before the fix are from the ac bench at code H3, ``signoff sim signoff/frivga.toml ac --corner ss_cold`` and ``--corner tt``, on cells with 2 um halves that predate the first commit (cc5b447) and are not in the history.
