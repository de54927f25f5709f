The gain bench is swept over the kit's mismatch models at every code, and the start-up and wake-up benches at H3, each with 200 samples at tt and at ss_cold. The wake-up sweep at ss_cold also runs at L3, with the same seeds. The differential loop at H0 and the third harmonic are swept with 50 samples at ss_cold. Each sample is a plain run of the sign-off's own deck, on frivga_core as extracted from its layout with the bias block, the ladders and the logic as schematics, with the mismatch sections of the model libraries and a seed of its own, so any sample can be run again alone. For ``--seed S``, signoff sim gives the samples the seeds 10000 S + 1 upward, and the tables name each sample by its seed.

A sample fails where a figure misses the limit of a row in signoff/frivga.limits.toml or signoff/frivga.toml, and it is kept in the record. The wake-up and start-up benches also print settle_own_ns, the time from release (or from the end of the supply ramp) until both outputs stay within 1% of 200 mV and of vocm around their own final values. A sample with no settle_ns but with a settle_own_ns has settled to a final value outside its band, which is 2% for wake-up and 1% for start-up. A sample with no settle_own_ns is still moving at the end of the run.

The wake-up samples are listed one by one, with settle_own_ns and the output common mode after release. ``make mc MC_SET=wakeup`` runs the wake-up sweeps alone and keeps the runs of the other sweeps in build/mc, so the record can hold sweeps made on different commits. The Sweeps table names the commit of each sweep, and a commit marked with local changes ran on a worktree that differed from it.
