Current injection read with the wrong probe direction
=====================================================

The first loop benches measured 120 to 144 deg of phase margin in the differential loop (loop_dm bench through ``signoff sim signoff/frivga.toml loop_dm``, with the probes as first written), with crossovers far below the plan. The return-side probe of the current injection measured the current flowing away from the injection node, while Ti = -i(r)/i(f) takes the current flowing from the return side into it. With the sign reversed, Ti tends to -1 wherever the loop has no gain, and Middlebrook's combination then reads T near -1 at high frequency.

The return probes now run from the return node into the injection node (Vrp, Vrn and Vr in benches/loop_dm.sp and benches/loop_cm.sp). The H0 margin then read 55 deg at tt (the same bench with the probes turned, on the first-cut cells), which led to the sizing in the review table.
