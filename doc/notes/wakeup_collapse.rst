Output collapse at wake-up
==========================

Wake-up took 107 to 120 ns. At release the first stage comes up with the bias line, the drivers turn fully on while vcmfb still holds the loads off, and the output common mode falls to about 30 mV. The error amplifier then had to slew vcmfb by 0.55 V against the load gates and the Miller capacitors, and its degeneration resistor limited its output current to the input difference over 10 kohm. The 3.1 pF Cc_L added to the common-mode capacitance in range L.

The error amplifier now has two tails of 40 uA with 2.5 kohm between the sources, so the whole 80 uA can slew vcmfb. The loads are l=0.3u, which takes 44% of the gate capacitance off vcmfb, and Cc_L is 1.6 pF, which range L's 85 deg of margin allowed. The first-stage loads at l=0.5u keep their midpoint pole above the common-mode crossover. Wake-up is now 67 to 84 ns over every code and corner (``signoff run signoff/frivga.toml``, wakeup).

The 107 to 120 ns before the fix are from the wakeup bench, ``signoff sim signoff/frivga.toml wakeup``, on the cells before the change.
