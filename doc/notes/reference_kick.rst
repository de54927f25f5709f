Reference divider recovering from the pair's turn-on
====================================================

With a high-impedance reference divider (80 kohm units), wake-up took 206 to 262 ns (wakeup bench, ``signoff sim signoff/frivga.toml wakeup``, on cells of that divider, which predate the first commit, cc5b447, and are not in the history). At release the error amplifier's sources rise by about 0.5 V, and the pair's gate capacitance kicks both inputs. The sense input recovered in a few nanoseconds through the outputs, but the reference input recovered through 192 kohm with a 40 ns time constant, and the outputs followed that offset.

In the first commit the reference network was a copy of the sense network, with the same resistors and bypass capacitors, so both inputs were kicked alike and recovered together. The cost was 4.1 to 4.9 uA drawn from vocm, as many mV across the benches' 1 kohm source (``signoff sim signoff/frivga.toml core_op --at code=7``, run at tt, ss_cold and ff_hot on commit 8fe2862).

Commit b03b3c1 removed the reference network. vocm now goes straight to a gate of the pair and carries no DC current, and the sense network is a 40 kohm bar a side with its bypass capacitors. On the extracted core of the current circuit, wake-up is 62.2 to 94.7 ns over every code and corner (doc/characteristics.rst, from ``signoff run --release signoff/frivga.toml`` on commit 33909b6).
