# frivga

frivga is a closed-loop fully differential variable-gain amplifier for the burst-mode receive path of an optical link, built on IHP SG13G2 with sg13_lv MOS, rppd and cap_cmim at 1.2 V. It covers 0 to 18 dB in 3 dB steps over two ranges (L from 0 to 9 dB, H from 9 to 18 dB), reaches 55 MHz of closed-loop bandwidth at 18 dB at the slowest sign-off corner on the extracted core (48 MHz at ss, 1.08 V and 85 C), and wakes from power-down within 49 ns at the sign-off corners and 53 ns after a 0.2 us gap from the opposite output, so it can be powered down between bursts. A Verilog-A model fitted from block simulations, the control logic's self-checking bench and reset test, and its routed layout come with it.

```
          50R   ladder P (rppd, taps t0 ... t18)
 inp ----/\/\----[R]--+--[R]--+-- ... --[R]--------------------+---- outn
                      |       |                                |
                     TG      TG  (one tap on)   Cf_H/Cf_L      |
                      +-------+-------- sum_p --||--- outn     |
                                         |                     |
                               +---------+---------------------+--+
                               | ota1   PMOS pair, rppd-set CM    |
                               | ota2   NMOS drivers, Cc_H/Cc_L   |
                               | cmfb   sense, EA on ota2 loads   |
                               +---------+---------------------+--+
                                         |                     |
                     TG      TG   ...   sum_n --||--- outp     |
                      |       |                                |
 inn ----/\/\----[R]--+--[R]--+-- ... --[R]--------------------+---- outp
          50R   ladder N                          0.5 pF on each output

 ibias -> frivga_bias -> vbp        range, step[1:0], pd -> frivga_ctrl -> tap, Cc/Cf and power-down lines
```

The selected tap reaches the OTA input through a transmission gate at the virtual ground, so the gate carries no signal current. Each range switches in its own Miller capacitor at the output plate, through a long-channel NMOS, and its own lead capacitor at the summing node. The common-mode amplifier has a high-impedance output that drives the second-stage loads and can turn them fully off, so the outputs return to vocm from any start state. The datasheet is doc/datasheet.rst and the design review table is doc/design_review.rst.

## Results

Every figure below is the worst over the corners its row names: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, res and cap wcs) and ff_hot (1.32 V, 85 C, res and cap bcs). "Extracted" means that frivga_core (ota1, ota2 and the common-mode amplifier) is simulated as Magic extracts it from the drawn layout, with the bias block, the ladders and the control logic as schematics (kit transistors, rppd and cap_cmim with junction areas and their own wire estimates, the logic as the kit's cell netlists). signoff prints such rows as "met on the schematic", because the bias and ladder have no layout. "Model" rows compare the Verilog-A model, fitted from block simulations of the same cells at the same corner, with the transistors. The datasheet's table of characteristics (doc/characteristics.rst) gives min, typ and max of every row from run (a).

Runs: (a) `signoff run signoff/frivga.toml`, whole, on commit ca4f689, every locked row met and the own wake-up rows below missed (its verdict read FAIL only because the pending row wakeup_60ns had become met, which the next commit removed); (b) `signoff run signoff/core.toml` on the cells and layout of commit ca4f689, SIGNOFF PASS (drc, lvs, pex, the bandwidth row and the planted fault); (c) `make crossings JOBS=5 CROSSINGS="ss_wcs_1v08_85c ff_bcs_1v32_m20c ff_wcs_1v08_m20c"` on commit 81638cc, doc/crossings.rst; (d) `make mc`, doc/mc.rst for the sweeps of commit 7ec1b29 and doc/mc_wakeup.rst for the wake-up and burst sweeps; (e) `make crossings CROSSING_BENCHES="loop_dm loop_cm"` on commit ca4f689, doc/crossings_loop_dm_loop_cm.rst. Run (d) names the commits it ran on in its record. Runs (c) and (d) were made before the common-mode amplifier's cascodes and bypass took their present sizes (doc/notes/common_mode_loop_margin.rst), so their wake-up figures are those of the earlier circuit.

| Row | Limit | Worst | Where | Source | Run | Status |
|---|---|---|---|---|---|---|
| bandwidth_18db | at least 40 MHz | 55.05 MHz | ss_cold, H3 | extracted | (a), (b) | met |
| bandwidth_18db_stretch | at least 60 MHz | 55.05 MHz | ss_cold, H3 | extracted | (a) | missed (stretch, gates nothing) |
| bandwidth_18db_hot_low_supply (own row) | at least 40 MHz | 47.77 MHz | ss, wcs, 1.08 V, 85 C, H3 | extracted | (a) | met |
| phase_margin_dm | at least 55 deg | 57.1 deg | ff_hot, H0 | extracted | (a) | met, loop broken at the summing nodes |
| phase_margin_cm | at least 50 deg | 63.4 deg | ff_hot, L3 | extracted | (a) | met, loop broken at the error amplifier's input |
| phase_margin_cm_load (own row) | at least 50 deg | 104.9 deg | ff_hot, H0 | extracted | (a) | met, loop broken at the load gates, with the local loops of the common-mode Miller capacitors open |
| wakeup | at most 100 ns | 48.2 ns | tt, H0 | extracted | (a) | met |
| wakeup_60ns (own row) | at most 60 ns | 48.2 ns | tt, H0 | extracted | (a) | met |
| wakeup_cm_drop (own row) | at most 0.15 V below the power-down level | 0.043 V | ss_cold, H3 | extracted | (a) | met |
| wakeup_cm_max (own row) | at most 0.55 V | 0.532 V | tt, H0 | extracted | (a) | met |
| wakeup_cm_window_low, wakeup_cm_window_high (own rows) | 0.35 to 0.55 V from the first entry on | 0.257 to 0.532 V | ss_cold, H3; tt, H0 | extracted | (a) | low side missed, pending |
| wakeup_out_min (own row) | at least 0.1 V | 0.098 V | ss_cold, H0 | extracted | (a) | missed at H0 at ss_cold, pending |
| burst_100ns (own row) | at most 100 ns | 52.9 ns | ss_cold, L0, 0.2 us gap | extracted | (a) | met |
| burst_cm_drop (own row) | at most 0.15 V below the power-down level | 0.040 V | ss_cold, H3 | extracted | (a) | met |
| burst_cm_max, burst_cm_window_high (own rows) | at most 0.55 V | 0.523 V | tt, H0 | extracted | (a) | met |
| burst_cm_window_low (own row) | at least 0.35 V from the first entry on | 0.242 V | ss_cold, H3 | extracted | (a) | missed, pending |
| burst_out_min (own row) | at least 0.1 V | 0.087 V | ss_cold, H0 | extracted | (a) | missed at H0, pending |
| rail_start (own row) | at most 1000 ns | 64.0 ns | ss_cold, L0, both outputs started at vdd | extracted | (a) | met |
| startup | at most 1000 ns | 0 ns | every corner and code | extracted | (a) | met (settled by the end of the supply ramp) |
| gain_error | within 0.3 dB | 0.075 dB | ss_cold, H3 | extracted | (a) | met |
| gain_mismatch | sigma at most 0.0666 dB | 0.023 dB | tt, H3, 30 samples | extracted | (a) | met |
| hd3 | at most -50 dBc | -75.7 dBc | ss_cold, H3 | extracted | (a) | met |
| power_active | at most 4 mW | 2.62 mW | tt | extracted | (a) | met |
| power_down_current | at most 5 uA | 1.65 uA | ff_hot | extracted | (a) | met |
| power_down_current_3ua (own row) | at most 3 uA | 1.65 uA | ff_hot | extracted | (a) | met |
| noise_stretch | at most 15 nV/rtHz | 10.43 nV/rtHz | ff_hot, H3 | extracted | (a) | met (stretch), from .noise |
| function_typical | within 0.3 dB | 0.019 dB | tt | extracted | (a) | met |
| function_corners | within 0.3 dB | 0.073 dB | ss_cold, H3 | extracted | (a) | met |
| output_cm_dc (own row) | 0.4455 to 0.4545 V | 0.4496 V | ss_cold, H3 | extracted | (a) | met (read from the wakeup runs) |
| model_bandwidth | within 10% | -1.00% | tt, H3 | model against extracted | (a) | met (-0.52% to -1.00% over the corners) |
| model_bw (own row) | at least 40 MHz | 54.76 MHz | ss_cold, H3 | model | (a) | met |
| logic_bench | 0 failures | 0 of 32 checks | | RTL around the model | (a) | met |
| logic_reset | 0 unknown outputs | 0 of 40 | | RTL and mapped netlist in Icarus | (a) | met |
| logic_setup_slack | at least 0 ns | 4.52 ns | slow Liberty | routed logic | (a) | met |
| logic_hold_slack | at least 0 ns | 4.16 ns | fast Liberty | routed logic | (a) | met |
| logic_route | 0 violations | 0 | | routed logic | (a) | met |
| drc, lvs, pex of frivga_core | clean, match | 0 errors, match (77 devices, 37 nets); 34338 um2 | | layout | (b) | passed |
| planted faults | each caught | 3 of 3 in (a), 1 of 1 in (b) | | | (a), (b) | passed |

The planted faults are patches that the sign-off applies to a copy: the H2 and H3 tap switches exchanged in the ladder (caught by gain_error, 3.07 dB), Cc_H drawn and netlisted with the size of Cc_L (caught by model_bw, 22.9 to 27.6 MHz), the two step bits exchanged in the RTL (caught by logic_bench, 8 failures), and a Miller plate of the common-mode amplifier on the wrong output in the layout (caught by lvs in (b)).

The extracted figures against the schematic ones, corner by corner, are in doc/notes/extraction.rst (runs of the circuit before the wake-up kick). Figures that stay unmet stand in signoff/pending with their best figures and attempts: the wake-up rows (doc/notes/wakeup_dip.rst), the start-up band at H3 at one crossing and its spread over the corners (doc/notes/startup_h3.rst), the final differential output under mismatch (doc/notes/common_mode_mismatch.rst, doc/mc.rst, doc/mc_wakeup.rst). The final common mode under mismatch left the pending list: none of the 30 samples of doc/mc_wakeup.rst (commit 81638cc) ends outside output_cm_dc, where three of 200 did on the earlier circuit (commit e7c70c6).

Run (a) spent 1135 s on its spec rows and 170 s on the planted faults, on 8 cores with no other run on the machine. The wake-up sweeps at H3 of doc/mc.rst, made on commit 7ec1b29 before the wake-up kick, are superseded by doc/mc_wakeup.rst.

Run (c), on the circuit of commit 81638cc, covered three of the nine crossings that crossings/crossings.toml then held: ss, wcs, 1.08 V, 85 C (slowest), ff, bcs, 1.32 V, -20 C (fastest, where the common-mode margin was lowest before) and ff, wcs, 1.08 V, -20 C (the longest wake-up before). The other six were not run on that circuit, because the burst at the 5 us gap takes about 13 minutes of one core for each code and crossing. There the lowest bandwidth at H3 is 47.57 MHz (ss, wcs, 1.08 V, 85 C), the wake-up takes 35.9 to 62.4 ns from the DC state and 35.1 to 82.9 ns after gaps of 0.05 to 5 us, the rail start settles in 64 to 72 ns, and every device keeps at least 56 mV of saturation margin. The lowest single output is 0.095 V (ss, wcs, 1.08 V, 85 C, H0, from the DC state) and 0.098 V after a 0.05 us gap. At ff, bcs, 1.32 V and -20 C, where the kick stops at 49 uA, the common mode rises to 0.586 V after release at H0 and 0.582 V after a 5 us gap at H3, above the 0.55 V that the sign-off corners hold (signoff/pending, crossing_wakeup_cm_max_ff_bcs_1v32_m20c). doc/crossings.rst lists every figure that misses a row there, 82 of them: 48 on the low side of the common-mode window, 28 from that overshoot, 4 of the 60 ns wake-up and 2 of the lowest output.

Run (e) reads both loops at every code at the fourteen crossings of crossings/crossings.toml, which now hold every pairing of 1.08 and 1.32 V with -20 and 85 C for tt, ss and ff transistors. The least common-mode margin there is 62.7 deg (ff, bcs, 1.08 V, 85 C, L0) and the least differential margin 57.0 deg (ss, bcs, 1.32 V, 85 C, H0), and no figure misses its row. It took 1299 s in 8 single-core jobs.

Under mismatch, on the circuit of commit 81638cc (doc/mc_wakeup.rst, `make mc MC_SET=wakeup MC_SAMPLES=30` on commit 81638cc, 3086 s on 3 cores): 30 samples at ss_cold settle to their own final values in 57.3 to 62.2 ns at L3 and 54.0 to 72.4 ns at H3 from the DC state, and in 55.7 to 73.6 ns at H3 after a 0.2 us gap, and every sample settles. The sweep ran 30 samples of each, not the 100 that `make mc` runs, to fit the time of the run. The final common mode has a sigma of 1.66 mV and no sample ends outside output_cm_dc. The final differential output misses the 2% check in 18 (L3) and 23 (H3) of the 30 samples, the OTA's input offset times the noise gain (signoff/pending). The lowest single output of a sample is 0.102 V from the DC state and 0.092 V after the gap, at H3.

The model's records: doc/model_gain_table.rst compares the model's bandwidth with the transistors' at every code and corner (within 3.5%), and doc/model_two_tone.rst holds its two-tone record at every code and its third harmonic at H3 against the transistors'. At 10 MHz the model's third harmonic reads 7 to 14 dB below the transistors', so its two-tone figures are optimistic there.

## Tools

The project needs these, as installed on the chip machine kind:

- `signoff`, the project's sign-off. It runs the benches at every corner and judges each figure against the locked rows in signoff/frivga.limits.toml (and, for the drawn core, signoff/core.limits.toml), with DRC, LVS and extraction of the drawn core by the kit's decks, KLayout, Magic and Netgen. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.
- ngspice 45 with the kit's OSDI models and XSPICE's d_cosim, Yosys with read_slang, KLayout 0.30 for the layout script, OpenVAF for the Verilog-A model, Icarus Verilog 13 for the logic's reset test and for d_cosim, OpenROAD with the OpenROAD-flow-scripts under `FLOW_HOME` (/opt/orfs/flow unless set), and the IHP SG13G2 kit under `PDK_ROOT` (/opt/pdk unless set).
- Python 3.11 or later with numpy, spicelib, pytest, matplotlib and klayout (requirements.txt), which make installs once into build/venv. spicelib decodes the raw files; frivga.raw also checks that the plots it returns account for every byte of the file, because spicelib passes over a plot that ngspice left half written.

## Commands

On a fresh machine, from the repository root:

    make sim      # the whole transient at the typical corner: wake-up, the eight codes, a two-tone, drawn to build/sim/sim.png
    make test     # the pytest tests

`make sim` prints the gain error of each code in its own window (error_0_db to error_7_db, worst step_error_db), the two-tone's im3_dbc, and wakeup_ns, the time from the power-down release until the outputs stay within 1% of the first code's own final values (the common mode's level and the differential 2 MHz tone fitted over that code's window). It draws the outputs against time, with the release, the code steps and the two-tone marked, to build/sim/sim.png.

More targets:

| Command | Does |
|---|---|
| `make sim CORNER=ss` | the same transient at ss_cold (`ff` for ff_hot) |
| `make loop CODE=H3 CORNER=ss` | differential loop gain (broken at the summing nodes) and common-mode loop gain (broken at the error amplifier's input) in closed loop by Middlebrook's injection, with crossover, phase margin and each loop's gain margin, or the reason that it has none |
| `python -m frivga.loop out.raw --band 1e5 1e10` | the extractor behind `make loop` |
| `make ctrl` | the control logic from rtl/frivga_ctrl.sv through Yosys to cells/frivga_ctrl.sp |
| `make model CORNER=tt` | fits the Verilog-A model from block simulations at the corner (ss, ff) and prints model.bw_mhz, model.bw_transistor_mhz and model.bw_error_pct at H3 |
| `make model-params` | model/frivga_tt.params, the parameters fitted at tt, which the logic bench uses |
| `make gain-table`, `make two-tone` | the model's records at every code: doc/model_gain_table.rst (tt, ss, ff, against the transistors) and doc/model_two_tone.rst (tt) |
| `make logic-reset`, `make logic-bench` | the Icarus reset test of the logic (RTL and mapped netlist), and its self-checking bench around the model in ngspice |
| `make flow` | the logic through the stock OpenROAD flow to a routed block, with its slack at the slow and fast corners and its routing violations |
| `make datasheet RUN="..."` | doc/characteristics.rst from the last `signoff run signoff/frivga.toml`, with RUN naming that run |
| `make plots` | the datasheet curves in doc/img |
| `make rules` | the layout rules below on build/layout/frivga_core.gds, cell frivga_core (`GDS=` and `CELL=` name another layout) |
| `make signoff` | `signoff run signoff/frivga.toml` |
| `make layout` | the drawn core, build/layout/frivga_core.gds, from layout/frivga_core.py |
| `make layout-image` | doc/img/frivga_core_layout.png from the drawn core |
| `make signoff-core` | `signoff run signoff/core.toml`: DRC, LVS and extraction of the drawn core, and its bandwidth row |
| `make crossings JOBS=8` | the short benches of every block at the supply, temperature and process crossings of crossings/crossings.toml, through `signoff sim` in at most 8 single-core jobs, written to doc/crossings.rst (`CROSSINGS="NAME ..."` picks some crossings, and `CROSSING_BENCHES="loop_dm loop_cm"` runs those benches alone into doc/crossings_loop_dm_loop_cm.rst) |
| `make mc` | fixed-seed mismatch sweeps of gain, start-up, wake-up, burst, the differential loop and HD3 through `signoff sim`, written to doc/mc.rst with histograms in doc/img (`MC_SAMPLES=4 MC_CORNER=tt` for a short run). `MC_SET=wakeup` runs the wake-up at L3 and H3 and the burst at H3 at ss_cold into doc/mc_wakeup.rst, and `MC_BENCHES=wakeup` limits a set to some of its benches |
| `signoff sim signoff/frivga.toml burst --corner tt --at code=7 --at gap=1u` | the burst bench alone: operation at the code with -200 mV of output, power-down for the gap (0.2 us unless set), release with +200 mV |

A wrong CODE (L0 to L3, H0 to H3) or CORNER (tt, ss, ff) stops with a message and exit code 2. Neither `make crossings` nor `make mc`, nor the model's records, is run by CI.

## Layout rules

`layout/rules.py GDS CELL` measures two of the kit's rules on a drawn cell, flattened, with KLayout's Python module. It prints one `rules.NAME = VALUE` line for each figure and exits with 1 when a rule is violated. When the layout is missing, cannot be read, lacks the cell or the cell is empty, it prints no figures and exits with 2, so a check that cannot run never reads as a pass.

| Rule | Layer | Minimum space | Beside a line wider than | Over a run above | Figures |
|---|---|---|---|---|---|
| M1.e | Metal1 | 0.22 um | 0.3 um | 1 um | m1_e_violations, m1_e_worst_um |
| M2.e to M5.e | Metal2 to Metal5 | 0.24 um | 0.39 um | 1 um | m2_e_violations ... m5_e_worst_um |
| M1.f to M5.f | Metal1 to Metal5 | 0.6 um | 10 um | 10 um | m1_f_violations ... m5_f_worst_um |
| TM2.bR | TopMetal2 | 5 um | 5 um | 50 um | tm2_br_violations, tm2_br_worst_um |

LU.b requires every part of an N+ area outside NWell and PWell:block to lie within 20 um of a substrate tie, which is p+ Activ outside both. N+ inside NWell is a well tap and is not counted. The figures are lu_b_nplus_areas, lu_b_ties, lu_b_violations (the N+ pieces out of reach) and lu_b_worst_um, the largest distance from any N+ point to its nearest tie, found to 1 nm (inf when the cell has no tie).

A spacing violation is one gap, counted once, and its worst figure is printed only when there is a violation. wide_space_violations is the sum over the spacing rules. Wide TopMetal2 under the IND marker is left out of TM2.bR, as in the kit's DRC deck. LU.b is stricter than the deck, which flags only N+ areas that no tie reaches at all. Here an area that is reached only in part is a violation too, and the reach is a true circle rather than the deck's stepped octagon.

## Files

| Folder | Content |
|---|---|
| cells/ | one hand-written subcircuit a file: frivga_bias, frivga_ota1, frivga_ota2, frivga_cmfb, frivga_ladder, frivga_core, the top frivga, and the generated frivga_ctrl |
| benches/ | plain ngspice decks, one for each bench of the sign-off, and block benches in benches/blocks |
| rtl/, tb/, scripts/ | the control logic, its reset testbench, d_cosim wrapper and logic-bench deck, and the netlist writer |
| flow/ | the Yosys script of the analog netlist, and the OpenROAD flow script with its configuration and constraints |
| model/ | the Verilog-A model and its parameters fitted at tt |
| layout/ | frivga_core.py, the klayout.db script that draws frivga_core (doc/notes/layout.rst), snapshot.py, its picture, and rules.py, the project's own measurement of layout rules |
| frivga/ | the Python package: loop extractor, settling, spectrum and gain reads, the loop runner, the model fit and bench, the logic benches, plots, the datasheet table, the crossings and mismatch sweeps |
| signoff/ | frivga.toml, core.toml for the drawn core, the copied locked limits, and pending |
| crossings/ | crossings.toml, the corner crossings beyond the sign-off's three corners |
| doc/ | datasheet with its generated characteristics table, design review, bias notes, design failure notes in doc/notes, curves in doc/img, the generated records crossings.rst, crossings_loop_dm_loop_cm.rst, mc.rst, model_gain_table.rst and model_two_tone.rst |
| tests/ | pytest, with own inputs in tests/cases and the planted faults in tests/faults |

## Continuous integration

`.ci/run` checks that the tools above are installed (ngspice, Yosys, KLayout, signoff, OpenVAF, Icarus, OpenROAD and the flow scripts), makes the Python environment that every make target uses (build/venv, from requirements.txt), rebuilds the control netlist and checks it against the committed one, runs `make test`, prints signoff/pending, draws the core (`make layout`), measures its layout rules (`make rules`) and runs `signoff run`, whole, on every configuration in signoff/ (core.toml and frivga.toml). frivga.toml runs the model bench at every corner, the logic's reset test and bench, and the OpenROAD flow script among its benches. It exits non-zero when any of them fails. The crossings and mismatch sweeps (`make crossings`, `make mc`) are make targets that CI does not run.
