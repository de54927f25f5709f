The sign-off holds frivga at tt, ss_cold and ff_hot. The specification allows any supply from 1.08 to 1.32 V and any temperature from -20 to 85 C, so slow transistors can also meet the high temperature at the low supply, fast ones can meet the low supply, and the passives can lie at the corner opposite to the transistors. The crossings below take those cases from crossings/crossings.toml, which includes signoff/frivga.toml and adds only its corners. The Crossings table names the crossings that the run below covered, since ``make crossings CROSSINGS="NAME ..."`` may pick some of them. At each crossing the shortest bench of every block runs once: the loops, the wake-up and the gain at every code, the start-up at H3 and L0, the start from the rail (both outputs held at vdd until t=0) at L0, and the closed-loop bandwidth and the third harmonic at H3. The burst bench, a release after operation at the opposite output and a power-down gap, runs at L3 and H3 once for each gap of 0.05, 0.2, 1 and 5 us, and each gap has its own section. The first table of the wake-up and of each burst section sets the lowest and highest output common mode after release and the lowest single output beside the wake-up time. A figure marked missed falls outside the limit of a row that applies at every corner. The power rows are set at tt and ff_hot only, so their figures are given here without a judgement. signoff/frivga.toml lists the drawn core, so every bench here simulates frivga_core as Magic extracts it from build/layout/frivga_core.gds, with the bias block, the ladders and the logic as schematics. Only the block bench core_op, which probes nets inside the core by their schematic names, runs on the schematic cells (``--schematic``).
