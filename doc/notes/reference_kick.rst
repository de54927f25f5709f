Reference divider recovering from the pair's turn-on
====================================================

With a high-impedance reference divider (80 kohm units), wake-up took 206 to 262 ns (wakeup bench, ``signoff sim signoff/frivga.toml wakeup``, on the cells of that divider). At release the error amplifier's sources rise by about 0.5 V, and the pair's gate capacitance kicks both inputs. The sense input recovered in a few nanoseconds through the outputs, but the reference input recovered through 192 kohm with a 40 ns time constant, and the outputs followed that offset.

The reference network is now a copy of the sense network, with the same resistors and bypass capacitors, so both inputs are kicked alike and recover together. The cost is 4.1 to 4.9 uA drawn from vocm, as many mV across the benches' 1 kohm source (``signoff sim signoff/frivga.toml core_op --at code=7``, run at tt, ss_cold and ff_hot).
