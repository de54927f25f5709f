Common-mode offset of the error amplifier
=========================================

The outputs settled 4.7 mV below vocm at tt (wakeup bench, ``signoff sim signoff/frivga.toml wakeup --corner tt``, on cells that predate the first commit, cc5b447, and are not in the history), outside the 1% start-up band. Two causes added up. The reference divider was built of units meant as 40 kohm but drawn as 20 kohm (w=2u, l=154.5u), so vocm drew 2.2 uA through its 1 kohm source. The PMOS mirror of the error amplifier ran at another current density than the second-stage loads, so its drain and the NMOS mirror's drain sat at different voltages, and the NMOS output resistance turned that into a 0.6% current error.

In the first commit the PMOS mirror ran at the loads' current density (w=8.5u l=0.3u for 40 uA against w=128u l=0.3u for 600 uA), so both mirror outputs sat at the voltage of vcmfb, and the divider was replaced by a copy of the sense network (reference_kick.rst). The final common mode was then within 3.3 mV of 0.45 V over every wakeup run (0.4467 to 0.4481 V, row output_cm_dc, ``signoff run signoff/frivga.toml`` on commit 8fe2862). That reference network drew 4.1 to 4.9 uA from vocm again, and the amplifier's remaining offset of 0.5 to 1.8 mV at its inputs kept the outputs 0.8 to 2.9 mV above the vocm pin (``signoff sim signoff/frivga.toml core_op --at code=7``, run at tt, ss_cold and ff_hot on commit 8fe2862; 1.2 and 2.0 mV at tt).

Since commit b03b3c1 the error amplifier compares the outputs with vocm directly. vocm goes to a gate of the pair and carries no DC current, and the PMOS mirror is w=16u l=0.6u (ng=2) against second-stage loads of w=153.6u l=0.3u for 720 uA. The pair was doubled for offset in commit 5dcfbf7. On the extracted core the final common mode is 0.4490 to 0.4501 V over every code and corner (row output_cm_dc in doc/characteristics.rst, from ``signoff run --release signoff/frivga.toml`` on commit 33909b6). Its spread under mismatch is in common_mode_mismatch.rst and doc/mc.rst.
