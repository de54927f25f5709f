Output dip at wake-up
=====================

At release the outputs fall to within a few mV of ground and then overshoot vocm by 50 to 100 mV before they settle. The first stage comes up with the bias line and turns the second-stage drivers on within a few nanoseconds, while the loads are still off, because power-down holds vcmfb at vdd and the error amplifier needs 20 to 30 ns to pull it down to the loads' operating point. With 720 uA a side into 0.5 pF, the drivers discharge the outputs in well under a nanosecond, so no speed of the common-mode loop alone can prevent the dip. The wakeup row is met, but the dip is where a slow corner or a mismatch sample loses time, and a receiver downstream sees it.

The figures are from ``signoff sim signoff/frivga.toml wakeup --corner tt,ss_cold,ff_hot --at code=3,7``, with the lowest and highest output common mode after release read from the raw files. "Before" is the first circuit and "after" the built one.

=========  ======  ===================  ===================  ===================
Corner     Code    Lowest CM (mV)       Highest CM (mV)      Wake-up (ns)
                   before / after       before / after       before / after
=========  ======  ===================  ===================  ===================
tt         L3      54 / 18              529 / 521            84.3 / 84.5
tt         H3      16 / 1               518 / 528            67.1 / 65.1
ss_cold    L3      49 / 14              510 / 512            77.8 / 80.2
ss_cold    H3      9 / -3               503 / 517            78.2 / 68.1
ff_hot     L3      70 / 27              554 / 545            76.1 / 80.1
ff_hot     H3      31 / 6               538 / 539            74.3 / 61.2
=========  ======  ===================  ===================  ===================

The dip is deeper after the change because the second stage now draws 20% more current for the bandwidth at the hot slow crossing.

Sequencing the second stage behind its loads removes the dip. A filter of rppd and cap_cmim on the first-stage tail gate (a 10 kohm bar and a MIM to vdd) delays the drivers, so the common-mode loop brings vcmfb down before they turn on. Three time constants were tried on the circuit with the 1 kohm common-mode amplifier, each with the same command:

=====  ===================  ====================  ======================
Step   Tail filter          Lowest CM (mV)        Worst wake-up (ns)
=====  ===================  ====================  ======================
1      10 kohm, 1.0 pF      208                   120.5 (ss_cold, L3)
2      10 kohm, 0.50 pF     210                   103.6 (ss_cold, L3)
3      10 kohm, 0.30 pF     206                   98.8 (ss_cold, L3)
=====  ===================  ====================  ======================

Every filter also delays the differential settling, and the common mode then rings once around vocm, so wake-up ends at 99 to 121 ns against 100. Twice the error amplifier's tail current (16 units a tail) left the dip as it was (lowest common mode 3 to 58 mV). The filter was not built, and the dip stands as recorded above. A mend that keeps the wake-up time needs the loads to come on with the drivers, for example a replica of the load bias that tracks the tail's turn-on, and is left for a later change of the core.

On the extracted core the dip and the overshoot are much the same (lowest common mode 11 mV and highest 0.530 V at ss_cold and L3), and the worst wake-up is 87.2 ns at tt, 94.7 ns at ss_cold and 81.9 ns at ff_hot, all at L3 (``signoff run signoff/frivga.toml``; doc/notes/extraction.rst explains the 14 ns at ss_cold). The dip stands in signoff/pending with the three attempts above.
