Output collapse at wake-up
==========================

Wake-up took 107 to 120 ns. At release the first stage comes up with the bias line, the drivers turn fully on while vcmfb still holds the loads off, and the output common mode falls to about 30 mV. The error amplifier then had to slew vcmfb by 0.55 V against the load gates and the Miller capacitors, and its degeneration resistor limited its output current to the input difference over 10 kohm. The 3.1 pF Cc_L added to the common-mode capacitance in range L.

The fix gave the error amplifier two tails of 40 uA with 2.5 kohm between the sources, so the whole 80 uA could slew vcmfb. The second-stage loads were made l=0.3u, which took 44% of the gate capacitance off vcmfb, and Cc_L 1.6 pF. The first-stage loads at l=0.5u kept their midpoint pole above the common-mode crossover. With these, wake-up was 67 to 84 ns over every code and corner on the schematic (``signoff run signoff/frivga.toml`` on commit c2b84cb, wakeup, whose cells are those of the first commit, cc5b447).

The tails, the l=0.3u loads, the 1.6 pF Cc_L and the l=0.5u first-stage loads are unchanged in the current cells. The degeneration between the tails was cut to 1 kohm in commit b03b3c1 and to 0.45 kohm in commit 8ff255f, and the pair was doubled in commit 5dcfbf7. On the extracted core of the current circuit, wake-up is 62.2 to 94.7 ns over every code and corner (doc/characteristics.rst, from ``signoff run --release signoff/frivga.toml`` on commit 33909b6). The dip that remains at release is described in wakeup_dip.rst.

The 107 to 120 ns before the fix are from the wakeup bench, ``signoff sim signoff/frivga.toml wakeup``, on cells that predate the first commit and are not in the history.
