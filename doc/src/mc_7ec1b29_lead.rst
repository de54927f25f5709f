This record holds the mismatch sweeps that ``make mc`` ran on commit 7ec1b29, on the extracted core before the wake-up kick. Their run folders are gone, so the record was rewritten by ``python -m frivga.mc convert`` from the tables of doc/mc.rst of that commit, which held every failing sample and the statistics of every figure. Its wake-up sweeps at H3 are superseded by doc/mc_wakeup.rst, which was run on the circuit with the wake-up kick.

The gain bench was swept over the kit's mismatch models at every code, and the start-up and wake-up benches at H3, each with 200 samples at tt and at ss_cold. The differential loop at H0 and the third harmonic were swept with 50 samples at ss_cold. Each sample is a plain run of the sign-off's own deck, on frivga_core as extracted from its layout with the bias block, the ladders and the logic as schematics, with the mismatch sections of the model libraries and a seed of its own. For ``--seed S``, signoff sim gives the samples the seeds 10000 S + 1 upward, and the tables name each sample by its seed.

A sample fails where a figure misses the limit of a row in signoff/frivga.limits.toml or signoff/frivga.toml, and every row named here has the same limit as on commit 7ec1b29. The start-up and wake-up benches also print settle_own_ns, the time from release (or from the end of the supply ramp) until both outputs stay within 1% of 200 mV and of vocm around their own final values. A sample with no settle_ns but with a settle_own_ns has settled to a final value outside its band, which is 2% for wake-up and 1% for start-up.

The earlier record kept the values of the failing samples and of the worst sample of each figure only. A row that fewer than five samples fail therefore lists these alone among its worst samples, and no sample is listed one by one. The earlier record gave the wall times to the second, so their total here is the sum of the rounded times. The histograms are the pictures drawn on commit 7ec1b29. They do not name their run in a title, the dotted lines mark the 2% final-value check of the wake-up bench, and the gain histogram marks no limit.
