The gain bench is swept over the kit's mismatch models at every code and the start-up bench at H3, each with 200 samples at tt and at ss_cold. The wake-up bench is swept at L3 and H3 and the burst bench at H3, with 100 samples each at ss_cold. Those are the counts that ``make mc`` runs, and ``MC_SAMPLES`` sets another. The Sweeps table gives the count that each sweep was run with. The differential loop at H0 and the third harmonic are swept with 50 samples at ss_cold. Each sample is a plain run of the sign-off's own deck, on frivga_core as extracted from its layout with the bias block, the ladders and the logic as schematics, with the mismatch sections of the model libraries and a seed of its own, so any sample can be run again alone. For ``--seed S``, signoff sim gives the samples the seeds 10000 S + 1 upward, and the tables name each sample by its seed.

A sample fails where a figure misses the limit of a row in signoff/frivga.limits.toml or signoff/frivga.toml. The Figures table gives the statistics of every figure over the samples, and the Rows table counts the samples that fail each row and names the five worst. The wake-up, burst and start-up benches also print settle_own_ns, the time from release (or from the end of the supply ramp) until both outputs stay within 1% of 200 mV and of vocm around their own final values. A sample with no settle_ns but with a settle_own_ns has settled to a final value outside its band, which is 2% for wake-up and burst and 1% for start-up. A sample with no settle_own_ns is still moving at the end of the run. The wake-up and burst samples are listed one line each.

``make mc MC_SET=wakeup`` runs the wake-up and burst sweeps alone and writes doc/mc_wakeup.rst with its histograms in doc/img/mc_wakeup. The runs of the other sweeps stay in build/mc, so a record can hold sweeps made on different commits, and ``MC_BENCHES=wakeup`` limits the set to the wake-up sweep. The Sweeps table names the commit of each sweep, and a commit marked with local changes ran on a worktree that differed from it. A sweep whose bench signoff/frivga.toml does not hold stops the run before any sweep starts.
