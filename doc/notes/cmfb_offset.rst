Common-mode offset of the error amplifier
=========================================

The outputs settled 4.7 mV below vocm at tt (wakeup bench, ``signoff sim signoff/frivga.toml wakeup --corner tt``, on the cells before the fix), outside the 1% start-up band. Two causes added up. The reference divider was built of units meant as 40 kohm but drawn as 20 kohm (w=2u, l=154.5u), so vocm drew 2.2 uA through its 1 kohm source. The PMOS mirror of the error amplifier ran at another current density than the second-stage loads, so its drain and the NMOS mirror's drain sat at different voltages, and the NMOS output resistance turned that into a 0.6% current error.

The PMOS mirror now runs at the loads' current density (w=8.5u l=0.3u for 40 uA against w=128u l=0.3u for 600 uA), so both mirror outputs sit at the voltage of vcmfb. The final common mode is now within 3.3 mV of 0.45 V over every wakeup run of ``signoff run signoff/frivga.toml`` (0.4467 to 0.4481 V, row output_cm_dc). The reference network that later replaced the divider (reference_kick.rst) draws 4.1 to 4.9 uA from vocm again, and the amplifier's remaining offset of 0.5 to 1.8 mV at its inputs keeps the outputs 0.8 to 2.9 mV above the vocm pin (``signoff sim signoff/frivga.toml core_op --at code=7``, run at tt, ss_cold and ff_hot; 1.2 and 2.0 mV at tt).
