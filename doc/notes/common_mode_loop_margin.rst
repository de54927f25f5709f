Common-mode loop margin read at the load gates
==============================================

Until commit c74e48e, benches/loop_cm.sp opened the common-mode loop between vcmfb and the second-stage load gates (vload). The Miller capacitors XCM1 and XCM2 (vcmfb to the outputs) and XCM3 and XCM4 (outputs to the cascode source s, which feeds vcmfb through XMC) all sit on the vcmfb side of that break, so it also opened the local loops that these capacitors close around the loads. Those local loops set the reading: 90.5 deg at ff_hot and L0, where the common-mode loop alone had 44.5 deg.

The loop is now opened at the error amplifier's input, between the sense network (XRS1, XRS2, XCS1, XCS2) and the gate of the sense-side pair device XM1. frivga_core brings both out as the ports sense and sense_gate, which cells/frivga.sp joins, as it joins vcmfb and vload. phase_margin_cm reads this break, and the own row phase_margin_cm_load keeps the reading at the load gates (benches/loop_cm_load.sp).

Cause
-----

At ff_hot and L0 the loop crossed at 23.2 MHz with 44.5 deg (``signoff sim signoff/frivga.toml loop_cm --corner ff_hot --at code=0``, extracted core, cells of commit c74e48e). The lag beyond the dominant pole came from three places, read as node ratios of the voltage-injection copy at 24 MHz on the schematic:

- The cascode XMC (w=32u l=2u, 0.40 pF of gate) hangs on dt behind the 7 kohm XRT and the mirror diode, a pole near 45 MHz that took 21 deg between the pair's gate and dt.
- The mirror diode node ds (XM3 and XM4, 0.81 pF of gate at 0.48 mS) took another 9 deg.
- The pair's input capacitance (0.31 pF) loads the 20 kohm sense network, which the 0.19 pF bypass a side offsets only in part. The loss shows as the gap between the voltage injection alone and the combined reading.

The L codes were worst because Cc_L adds the most common-mode load on the outputs.

Attempts
--------

Steps 0 to 9 are ``signoff sim signoff/frivga.toml loop_cm --schematic --corner ff_hot --at code=0`` on the step's cells (the schematic reads about 1.2 deg above the extracted core). The saturation margins are the operating point of the same deck at ss, wcs, 1.08 V, 85 C (ss hot) and at ff_hot. Steps 10 to 12 were drawn and run on the extracted core, and their wake-up figures are ``signoff sim signoff/frivga.toml wakeup`` at the corners and codes named.

.. list-table::
   :header-rows: 1

   * - Step
     - Change from the cells of commit c74e48e
     - Margin, crossover
     - Kept because, or dropped because
   * - 0
     - none
     - 45.7 deg, 24.0 MHz
     -
   * - 1
     - bypass XCS1, XCS2 16 um (0.38 pF a side)
     - 53.4 deg, 26.2 MHz
     - dropped: the wake-up at ss_cold and L3 took 73.1 ns on the schematic
   * - 2
     - bypass 20 um
     - 54.8 deg, 28.4 MHz
     - dropped with step 1, its wake-up not run
   * - 3
     - degeneration XRD 4 kohm
     - 50.5 deg, 20.0 MHz
     - dropped: slows the loop and leaves the lag
   * - 4
     - pair XM1, XM2 w=64u l=0.5u
     - 52.0 deg, 24.8 MHz
     - dropped: halves the pair's area, which sets the common-mode offset
   * - 5
     - mirrors XM3 to XM6 w=16u l=1u
     - 51.6 deg, 25.5 MHz
     - dropped alone, tried again in step 11
   * - 6
     - 0.6 pF across XRT
     - 41.6 deg, 25.5 MHz
     - dropped: loads ds with XMC's gate instead
   * - 7
     - cascodes XMC, XMC6 w=16u l=1u
     - 55.2 deg, 24.4 MHz
     - XM4 keeps 56 mV at ss hot; led to step 8
   * - 8
     - cascodes w=8u l=0.5u
     - 57.9 deg, 24.5 MHz
     - XM4 keeps only 23 mV at ss hot, so XRT went up in step 9
   * - 9
     - step 8 with XRT, XRT2 8 kohm (l=31u)
     - 59.3 deg, 23.9 MHz
     - XM4 and XM1 each keep 43 mV, at ss hot and at ff_hot; drawn as step 10
   * - 10
     - step 9 drawn, cascodes in two fingers of 4 um (commit 50425f8)
     - 57.6 deg, 23.1 MHz, extracted
     - dropped: the L codes' wake-up rose from 58.6 to 59.3 ns to 65.8 to 66.7 ns at ss_cold, above the own 60 ns row (``signoff run signoff/frivga.toml``)
   * - 11
     - mirrors 16u/1u, cascodes 24u/1.5u, XRT 7 kohm
     - 55.9 deg, 24.8 MHz, extracted
     - dropped: 63.0 ns at ss_cold and L3 on the extracted core (45.6 ns on the schematic), and a common-mode sigma of 1.81 mV against 1.48 mV (16 samples at tt and L3, ``--samples 16 --seed 5 --schematic``)
   * - 12
     - step 10 with the bypass 13.5 um (0.27 pF a side)
     - 63.4 deg, 23.9 MHz, extracted
     - built: the L codes wake in 44.6 to 45.6 ns at ss_cold and 44.1 to 44.2 ns at tt

Step 10 left a slow tail on the common mode after the drivers' dip at the L codes: it passed its final value by 8 to 9 mV at 55 ns after release and decayed with a time constant of about 13 ns, the sense network's 20 kohm with the bypass and the pair's input capacitance. With the large cascode the loop rang harder and carried the output through the band sooner. The larger bypass brings the sense network's zero closer to its pole, so that mode carries less of the recovery.

Fix
---

XMC and XMC6 are w=8u l=0.5u (two fingers), so their gates put 16 times less capacitance on dt and drt, and XRT and XRT2 are 8 kohm, so the shorter cascodes' higher Vgs still leaves the mirror outputs in saturation. The bypass capacitors are 13.5 um a side. The pair and the mirrors, which set the output common mode's spread under mismatch, and the Miller capacitors are unchanged. On the extracted core the common-mode margin is at least 63.4 deg at the sign-off corners (ff_hot, L3) and 62.7 deg at the crossings (ff, bcs, 1.08 V, 85 C, L0), and the differential margin at least 57.1 and 57.0 deg (``signoff run signoff/frivga.toml`` and ``make crossings CROSSING_BENCHES="loop_dm loop_cm"`` on commit ca4f689, doc/characteristics.rst and doc/crossings_loop_dm_loop_cm.rst). The larger bypass costs the differential loop 0.5 deg at ff_hot and H0 (57.6 deg before).
