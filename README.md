# frivga

frivga is a closed-loop fully differential variable-gain amplifier for the burst-mode receive path of an optical link, built on IHP SG13G2 with sg13_lv MOS, rppd and cap_cmim at 1.2 V. It covers 0 to 18 dB in 3 dB steps over two ranges (L from 0 to 9 dB, H from 9 to 18 dB), reaches 46 MHz of closed-loop bandwidth at 18 dB at the slowest corner, and wakes from power-down in under 85 ns, so it can be powered down between bursts.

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

Every figure below is from the schematic (every analog block as kit transistors, rppd and cap_cmim, with junction areas and estimated wire loads; the control logic as the kit's cell netlists), made by `signoff run signoff/frivga.toml` on this commit, and is the worst over the corners the row names: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, res and cap wcs) and ff_hot (1.32 V, 85 C, res and cap bcs). No figure comes from a model or an extracted layout yet.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| bandwidth_18db | at least 40 MHz | 46.2 MHz | ss_cold, H3 | met on the schematic |
| bandwidth_18db_stretch | at least 60 MHz | 46.2 MHz | ss_cold, H3 | missed (stretch, gates nothing) |
| phase_margin_dm | at least 55 deg | 62.1 deg | ff_hot, H0 | met |
| phase_margin_cm | at least 50 deg | 80.4 deg | ff_hot, L3 | met |
| wakeup | at most 100 ns | 84.3 ns | tt, L3 | met |
| startup | at most 1000 ns | 27.2 ns | ss_cold, L3 | met |
| gain_error | within 0.3 dB | 0.081 dB | ss_cold, H3 | met |
| gain_mismatch | sigma at most 0.0666 dB | 0.021 dB | tt, H3, 30 samples | met |
| hd3 | at most -50 dBc | -73.3 dBc | ss_cold, H3 | met |
| power_active | at most 4 mW | 2.25 mW | tt | met |
| power_down_current | at most 5 uA | 1.44 uA | ff_hot | met |
| noise_stretch | at most 15 nV/rtHz | 10.4 nV/rtHz | ff_hot, H3 | met (stretch), from .noise |
| function_typical | within 0.3 dB | 0.017 dB | tt | met |
| function_corners | within 0.3 dB | 0.080 dB | ss_cold, H3 | met |
| output_cm_dc (the project's own row) | 0.4455 to 0.4545 V | 0.4467 V | ss_cold, H3 | met (read from the wakeup runs) |
| model_bandwidth | within 10% | | | not built (signoff/pending) |
| logic_bench, logic_reset | 0 | | | not built (signoff/pending) |
| logic_setup_slack, logic_hold_slack, logic_route | | | | not built (signoff/pending) |

The startup row has little margin at H3: the DC output there ends 0.94% above the gain at ss_cold and 0.79% below it at ff_hot, against a 1% band (doc/notes/startup_h3.rst).

The whole `signoff run` took 6 min 27 s on 8 cores.

## Tools

The project needs these, as installed on the chip machine kind:

- `signoff`, the project's sign-off. It runs the benches at every corner and judges each figure against the locked rows in signoff/frivga.limits.toml. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.
- ngspice 45 with the kit's OSDI models, Yosys with read_slang, and the IHP SG13G2 kit under `PDK_ROOT`.
- Python 3.11 with numpy, spicelib and klayout (requirements.txt). spicelib decodes the raw files; frivga.raw also checks that the plots it returns account for every byte of the file, because spicelib passes over a plot that ngspice left half written.

## Commands

On a fresh machine, from the repository root:

    make sim      # the whole transient at the typical corner: wake-up, the eight codes, a two-tone
    make test     # the pytest tests

More targets:

| Command | Does |
|---|---|
| `make sim CORNER=ss` | the same transient at ss_cold (`ff` for ff_hot) |
| `make loop CODE=H3 CORNER=ss` | differential and common-mode loop gain in closed loop by Middlebrook's injection, with crossover, phase margin and gain margin |
| `python -m frivga.loop out.raw --band 1e5 1e10` | the extractor behind `make loop` |
| `make ctrl` | the control logic from rtl/frivga_ctrl.sv through Yosys to cells/frivga_ctrl.sp |
| `make plots` | the datasheet curves in doc/img |
| `make rules` | the layout rules below on build/layout/frivga_core.gds, cell frivga_core (`GDS=` and `CELL=` name another layout) |
| `make signoff` | `signoff run signoff/frivga.toml` |
| `make layout` | the drawn core, build/layout/frivga_core.gds, from layout/frivga_core.py |
| `make layout-image` | doc/img/frivga_core_layout.png from the drawn core |
| `make signoff-core` | `signoff run signoff/core.toml`: DRC, LVS and extraction of the drawn core, and its bandwidth row |
| `make crossings JOBS=8` | the short benches of every block at the supply, temperature and process crossings of crossings/crossings.toml, through `signoff sim` in at most 8 single-core jobs, written to doc/crossings.rst (`CROSSINGS="NAME ..."` picks some) |
| `make mc` | fixed-seed mismatch sweeps of gain, start-up, wake-up, the differential loop and HD3 through `signoff sim`, written to doc/mc.rst with histograms in doc/img (`MC_SAMPLES=4 MC_CORNER=tt` for a short run) |

A wrong CODE (L0 to L3, H0 to H3) or CORNER (tt, ss, ff) stops with a message and exit code 2. `make model` is not built yet. Neither `make crossings` nor `make mc` is run by CI.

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
| rtl/, flow/, scripts/ | the control logic, its Yosys script and the netlist writer |
| layout/ | frivga_core.py, the klayout.db script that draws frivga_core (doc/notes/layout.rst), snapshot.py, its picture, and rules.py, the project's own measurement of layout rules |
| frivga/ | the Python package: loop extractor, settling, spectrum and gain reads, the loop runner, plots, the crossings and mismatch sweeps |
| signoff/ | frivga.toml, core.toml for the drawn core, the copied locked limits, and pending |
| crossings/ | crossings.toml, the corner crossings beyond the sign-off's three corners |
| doc/ | datasheet, design review, bias notes, design failure notes in doc/notes, curves in doc/img, the generated records crossings.rst and mc.rst with their lead paragraphs in doc/src |
| tests/ | pytest, with own inputs in tests/cases |

## Continuous integration

`.ci/run` installs the Python packages in a fresh environment, rebuilds the control netlist and checks it against the committed one, runs `make test`, prints signoff/pending, draws the core (`make layout`) and runs `signoff run signoff/core.toml` and `signoff run signoff/frivga.toml` whole.
