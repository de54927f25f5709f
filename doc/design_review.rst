Design review
=============

The plan of frivga was reviewed before design work by reviewers who had only the specification and the plan, and a second reading of the plan added one case. The first circuit as built was reviewed again, which added the findings from the bandwidth at the hot slow crossing on. The built circuit was read once more against its records, and the plan of the next release was reviewed too. This table holds every fault they showed, how the circuit answers it and the row or run that covers it. Unless a line names another command, figures come from ``signoff run signoff/frivga.toml`` (rows of the built circuit's review: commit 103b2bd) with frivga_core extracted from its layout and the bias block, the ladders and the logic as schematics (doc/notes/extraction.rst).

.. list-table::
   :header-rows: 1
   :widths: 20 22 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Covered by, with the figure
   * - Summing-node pole on the crossover
     - tt, H0 and L0: pair capacitance with the ladder's Thevenin resistance puts a pole at 80 to 150 MHz, phase margin 39 to 52 deg
     - serious
     - Pair of w=160u l=0.2u. Tap gates with the PMOS half at minimum and a 6 um NMOS half, since a 2 um one left 1.3 kohm at ss_cold and cut the H3 bandwidth to 29 MHz. Lead capacitors Cf_H of 54 fF and Cf_L of 144 fF, switched at the summing node. Cf_H is kept below Cf R_above = C_sum (Rs + R_below) because its pole with R_above sets the H3 bandwidth.
     - phase_margin_dm: worst 60.6 deg (ff_hot, H0). bandwidth_18db: worst 53.9 MHz (ss_cold). Summing node at L0 132 fF at ss_cold and 135 fF at tt, 138 fF at tt and H0 on the first circuit (``signoff sim signoff/frivga.toml core_op``), with 15.3 fF of drawn wiring on sum_p against the 20 fF estimated
   * - Transmission-gate Cc switches with a dead band
     - ss_cold, H3, 400 mVppd at 10 MHz: 0.15 to 6 kohm over the swing, HD3 of -44 to -49 dBc
     - serious
     - Each Cc is switched at the output plate by an NMOS of w=80u l=1u in series with an rppd of 0.81 kohm.
     - hd3: worst -76.0 dBc (ss_cold). Switch 163 ohm at 0.55 V and 64 ohm at 0.35 V at ss_cold (``core_op --schematic``, code H3 with 200 mV differential output), 91 and 56 ohm at tt on the first circuit. loop_dm at 200 mV differential output.
   * - Second-pole budget without C1
     - tt, H0: p2 at 530 to 640 MHz, 5 to 7 deg less margin
     - moderate
     - Second stage at 720 uA a side, Rz_H of 12.5 um of rppd (1.7 kohm with the switch) and Rz_L of 0.81 kohm plus the switch. Cc_H is 0.64 pF and Cc_L 1.6 pF.
     - phase_margin_dm over corners: 60.6 to 111.4 deg
   * - Output common mode latched at vdd after release
     - ss_cold, L0 and L1: CMFB on part of the first-stage loads cannot pull the outputs off the rail
     - serious
     - The CMFB drives the second-stage PMOS loads and can turn them fully off. The first stage sets its own common mode with two rppd resistors.
     - wakeup and startup, with their final values checked against vocm and the code's gain: met at every code and corner. function_corners met.
   * - Power-down current without the ibias source
     - ff_hot, pd asserted: 10.3 uA against 5 uA
     - serious
     - The ibias leg opens through a PMOS switch in power-down. The benches hang the ibias source from vdd through a kit PMOS mirror.
     - power_down_current: 1.62 uA at ff_hot
   * - Logic slack rows with no constrained path
     - the combinational logic has no clock, so slack is infinite or a sentinel
     - moderate
     - flow/frivga_ctrl.sdc sets a virtual clock of 10 ns with 2 ns input and output delays on every pin, 1.2 pF on cc_high and cc_low and 20 fF on the other lines, and a 5% derate. The flow script reads one finite slack per check and corner, or fails.
     - logic_setup_slack: 4.48 ns (slow corner, pd to cc_high). logic_hold_slack: 4.16 ns (fast corner, pd to power_down). logic_route: 0 (``make flow``)
   * - Longest CI run underestimated
     - the whole make-sim transient at tt
     - moderate
     - The sim bench runs 11.4 us: wake-up, two cycles of 2 MHz at each code, and a two-tone.
     - ``signoff sim signoff/frivga.toml sim --corner tt``: 89 s. The whole ``signoff run``: 6 min 27 s on 8 cores.
   * - Diode-loaded CMFB amplifier with too little gain (second reading)
     - a 10% change of the second-stage current needs 17 mV of common-mode error, 3.7% of vocm
     - serious
     - The error amplifier has a high-impedance output: a PMOS pair (w=64u l=1u) with two tails and 0.45 kohm between them, three mirrors onto vcmfb, and Miller capacitors of 0.86 pF from vcmfb to each output. It compares the outputs' midpoint with vocm directly and can still pull vcmfb to vdd.
     - output_cm_dc: 0.4490 to 0.4501 V over the eight codes at the three corners. phase_margin_cm: worst 57.7 deg (ff_hot, L3)
   * - Bandwidth at ss, 1.08 V and 85 C under 40 MHz on the schematic (first circuit)
     - 39.3 MHz at H3 with ss transistors and wcs passives, while the differential margin there was 92 to 94 deg
     - serious
     - Cc_H from 0.85 to 0.64 pF, second stage 20% wider (720 uA a side), H zero resistor 12.5 um, so the margin is traded for bandwidth up to the H0 margin at ff_hot (doc/notes/bandwidth_hot_corner.rst). The wiring was budgeted against the 7 MHz and 5 deg of room this left.
     - own row bandwidth_18db_hot_low_supply: 46.65 MHz extracted (47.27 on the schematic). bandwidth_18db: 54.27 MHz (ss_cold), also in ``signoff run signoff/core.toml``. Lowest crossing in doc/crossings.rst
   * - Loop benches that would never see the drawn core (first circuit)
     - the loop benches wired the three blocks by hand and broke the common-mode loop inside the core; make loop kept its own copy of the corner header
     - serious
     - frivga_core brings out vcmfb and vload as a port pair, joined in frivga.sp. Both loop benches instantiate frivga_core, broken at the summing nodes and at that pair. make loop runs ``signoff sim signoff/frivga.toml loop_dm loop_cm``, and the copied header is gone.
     - phase_margin_dm and phase_margin_cm on the extracted core (doc/notes/extraction.rst)
   * - CMFB amplifier offset larger than the common-mode bands (first circuit)
     - final common mode 0.427 to 0.461 V over 24 samples at ss_cold and H3, sigma 7.2 mV against a start-up band of 4.5 mV
     - serious
     - Direct compare with vocm on a pair gate (no draw from vocm, no reference network), a pair of 64 um2 a side, NMOS mirrors of 64 um2, 0.45 kohm of degeneration (doc/notes/common_mode_mismatch.rst).
     - sigma 1.55 mV over the same 24 samples on the schematic; 1.48 mV at tt and 1.50 mV at ss_cold over 200 samples of startup and wakeup at H3 on the extracted core (doc/mc.rst, make mc). output_cm_dc
   * - Start-up band at H3 met with 0.06% to spare (first circuit)
     - H3 ended 0.94% above the gain at ss_cold against 1%; under mismatch the final differential output had a sigma of 9.8 mV, the OTA's input offset times the noise gain
     - serious
     - The H3 tap was set again; three changes for 10 dB more open-loop gain reached at most 2 dB (doc/notes/startup_h3.rst). Three changes against the input offset each cost the margin that the hot slow bandwidth needs (doc/notes/common_mode_mismatch.rst). The datasheet states the input-referred offset.
     - startup row met at every code and corner. Unmet, in signoff/pending with their attempts: the crossing ff_bcs_1v08_85c at -1.13% on the extracted core, the half-band target (86% of the band used) and the final-value band under mismatch. doc/mc.rst records every sample
   * - Control selects ignore power-down (first circuit)
     - the reset test would read cc_high, cc_high_n, cc_low and cc_low_n unknown with pd asserted and range unknown
     - serious
     - Power-down forces code L0 ahead of the decode, so every select is known while pd is asserted, and holds both Cc selects low, so the selected switch turns on at release (built circuit, below). The taps are decoded by equality, so an unknown range or step gives unknown taps in the RTL as in the mapped netlist.
     - logic_reset: 0 unknown outputs of 40 (RTL and mapped netlist). With a decode that ignores pd, 32 of 40 are unknown (tests/test_logic.py)
   * - Outputs dip to 50 mV and overshoot by 80 mV at wake-up (first circuit)
     - wakeup at tt and L3: the drivers come up before their loads and the common-mode loop
     - moderate
     - Partly mended by the wake-up kick of the built circuit's review (below, doc/notes/wakeup_dip.rst).
     - the own wake-up rows below
   * - Wake-up rests on a slow common-mode ring, L3 never swept under mismatch (built circuit)
     - ss_cold and L3: the common mode grazes the 1% band at 192.7 ns, 94.7 ns after release; nine mismatch samples read 93.2 to 99.2 ns
     - serious
     - A kick in frivga_bias pulls vcmfb down at release until a copy of one second-stage load takes its sink, so the loads stand above their threshold when the drivers turn on (now stopping on the loads' current, see the kick's rows below). Both Cc selects are low in power-down. make mc sweeps wake-up at L3 and H3.
     - wakeup: worst 70.5 ns (ss_cold, H0) on commit 0bb4451, 74.1 ns with the first kick. Own row wakeup_60ns missed in 9 of 24 runs, in signoff/pending with the attempts of doc/notes/wakeup_dip.rst. Wake-up at L3 and H3 under mismatch at ss_cold: doc/mc_wakeup.rst
   * - Wake-up dip deeper than recorded (built circuit)
     - common mode -9 mV at ss_cold and H0, one output 19 mV below vss, overshoot to 0.559 V at ff_hot and L3
     - serious
     - The kick above. The wakeup bench prints the power-down level, the lowest and highest common mode after release, its drop, its range from its first entry into 0.35 to 0.55 V, and the lowest output (frivga/excursion.py).
     - On commit 0bb4451: wakeup_cm_max (worst 0.531 V, tt, H0) and wakeup_cm_drop (worst 0.104 V, ss_cold, H3) met. wakeup_cm_window_low (worst 0.196 V) and wakeup_out_min (worst 0.072 V, ss_cold, H0) stand in signoff/pending. Before the second mend: drop 0.235 V, window 0.065 V, lowest output 0.032 V
   * - Final-value band fails under mismatch at every code (built circuit)
     - nine samples at ss_cold and L3: five outside the 2% check, sigma 5.8 mV, the 1.15 mV input offset times a noise gain of 3.8
     - serious
     - None in this release. The remedy is an offset trim or an auto-zero, not more pair area, which costs the H0 margin.
     - signoff/pending final_dm_band_under_mismatch, with the codes swept; doc/mc_wakeup.rst at L3 and H3
   * - Devices out of saturation at 1.08 V (built circuit)
     - common-mode amplifier tails 7 mV below Vdsat at ss_cold, bias output mirror 8 mV below at the hot slow crossing
     - moderate
     - core_op and the bias bench print the least Vds - Vdsat over the signal and bias paths and name its device. The bias block's input leg takes an rppd in place of its cascode (doc/bias.rst), and the common-mode amplifier's pair is short and wide (w=128u l=0.5u) with 2 kohm between the sources, so its tails keep their headroom.
     - core_op at L0 and H3 (``--schematic``): least margin 43.3 mV at ss_cold (common-mode amplifier tail), 77.6 mV at tt, 47.3 mV at ff_hot, commit 103b2bd. At the crossings of doc/crossings.rst (commit 4622e2b) the least is 64.3 mV at ss, wcs, 1.08 V, 85 C and 37.3 mV at ff, bcs, 1.08 V, 85 C; the bias input mirror keeps only 26.0 mV at ff, wcs, 1.32 V, 85 C, a crossing outside the target's conditions. phase_margin_cm worst 57.7 deg (ff_hot, L3), 52.9 deg at the crossings (ff, bcs, 1.32 V, -20 C, L3)
   * - Crossings at the wrong codes (built circuit)
     - loop_cm at ff, bcs, 1.32 V, -20 C and L3 reads 52.6 deg, lower than any recorded figure
     - moderate
     - make crossings runs loop_dm, loop_cm and wakeup at every code and the rail start at L0.
     - doc/crossings.rst
   * - Model wake-up from the bias block alone (built circuit)
     - the model reaches 1% in about 29 ns against 62 to 95 ns on the transistors
     - moderate
     - To be fitted from a wake-up run of the core in each mode, with the low-power mode.
     - an own row holding the model's wake-up within 20% of the transistors', not yet built
   * - Logic bench blind to power_down_n, routed netlist never reset-tested (built circuit)
     - ``assign power_down_n = pd;`` passes logic_bench and logic_reset
     - moderate
     - To be built with the low-power mode: the model reads power-down as a difference, the bench bridges every output, the reset test runs on the flow's netlist.
     - logic_bench and logic_reset, not yet run
   * - Datasheet power rows not min and max over corners (built circuit)
     - active power 2.617 mW as min, typ and max while ff_hot printed 3.114 mW
     - moderate
     - A row judged at fewer corners takes its figure from every corner its bench ran, read from the run logs, and names them.
     - tests/test_datasheet.py
   * - Records with stale figures (built circuit)
     - notes with figures of earlier circuits, a wrong exit-code sentence in doc/mc.rst, cell comments that disagree with their netlists
     - moderate
     - Notes give earlier figures in the past tense with the commit of their run; mc.py states what the exit code of signoff sim means; cell comments corrected.
     - reading of doc/notes and cells/
   * - Loop-gain curves hide their margins (built circuit)
     - magnitude and phase on one unlabelled axis, histograms without run or limits
     - low
     - Magnitude and phase on their own axes with crossover and margins marked; each histogram names its run and marks its row's limits.
     - make plots, make mc
   * - Low-power wake-up misses 100 ns if half the bias leg is cut (next-release plan)
     - lp = 1, ss_cold, L3: 125 to 140 ns
     - serious
     - A second PMOS master beside today's, keeping the 60 uA leg.
     - the low-power wake-up rows, not yet built
   * - Common-mode window cannot hold at release (next-release plan)
     - every code, corner and mode: the outputs rest at 0.30 V in power-down
     - serious
     - The window is taken from the power-down level: at most 0.15 V below it, never above 0.55 V, 0.35 to 0.55 V from the first entry on, no output below 0.1 V.
     - wakeup_cm_drop, wakeup_cm_max, wakeup_cm_window_low, wakeup_cm_window_high, wakeup_out_min
   * - Two named wake-up mechanisms break the latch-up protection (next-release plan)
     - outputs at the rail at ss_cold and L0 with the pair and the drivers off
     - serious
     - The kick stops on the loads' current, 32 uA by design (32 to 57 uA on the bias bench over the corners), and the ladders pull harder than that while the outputs are high. A rail bench starts both outputs at vdd.
     - rail_start (own row, 1 us at ss_cold and L0): 62.4 ns (signoff run on commit 0bb4451), 84.0 ns with the earlier kick
   * - Planted ladder fault hidden once the ladder is drawn (next-release plan)
     - ladder_taps_exchanged patches the schematic only
     - serious
     - The patch will also edit the ladder's layout script, with a build step that redraws it.
     - faults check, not yet run (ladder not drawn)
   * - Wires between drawn blocks left out (next-release plan)
     - the H0 margin at ff_hot moves about 0.1 deg per fF on the summing node
     - moderate
     - frivga.sp keeps wire estimates on the nets between drawn blocks, sized from the floorplan.
     - not yet run (ladder and bias not drawn)
   * - Kick's edge through the common-mode Miller capacitors (wake-up kick)
     - every release, worst at the L codes: 0.136 V lowest common mode at ss_cold and L3, 1.6 ns after release
     - serious
     - Half of each Miller capacitor returns through an NMOS cascode on the error amplifier's output mirror, whose source rests at vss in power-down and near 0.2 V in operation, and the kick's enable holds its first edge to 100 to 160 uA, so vcmfb falls over 9 to 20 ns.
     - wakeup_cm_drop: at most 0.104 V (ss_cold, H3), against 0.235 V before; at the L codes 0.018 to 0.028 V (doc/notes/wakeup_dip.rst, signoff run on commit 0bb4451)
   * - Kick stops at the end of a race (wake-up kick)
     - loads at 5 to 37 uA over the corners instead of 16 uA, k at about -0.4 V
     - serious
     - A copy of one load and a replica diode share a sink from vn, and a follower hung from the replica stops as the copy takes the whole sink, so k hangs on the replica from release and never floats.
     - bias bench (kick_end_ua, k_min_mv): 32.3, 46.1 and 56.7 uA and k at least 89 mV at ss_cold, tt and ff_hot (doc/bias.rst)
   * - Wake-up rows see only a release from the DC power-down state (wake-up kick)
     - 500 ns of power-down from operation at ss_cold and H3: o1p still at 0.178 V, the common mode 10 to 30 mV lower at its dip
     - serious
     - benches/burst.sp releases after a gap from operation with the opposite output. The first stage is pulled to vss and each Miller plate to its own output in power-down, so every release starts from one state.
     - burst_100ns, burst_cm_drop, burst_cm_max, burst_cm_window_low, burst_cm_window_high, burst_out_min at gap 0.2 us in CI (worst 72.8 ns, 0.099 V, 0.533 V, 0.183 V, 0.533 V and 0.064 V on commit 0bb4451); make crossings at 0.05, 0.2, 1 and 5 us at three crossings, 35.1 to 82.9 ns (doc/crossings.rst)
   * - Wake-up records too large, a wrong cause in the pending reasons (wake-up kick)
     - doc/mc_wakeup.rst of 594 kB, pending reasons that name the drivers alone
     - moderate
     - A sweep's record gives counts, statistics, the five worst samples of each row and one line per sample. Pending reasons and doc/notes/wakeup_dip.rst name the kick's edge, the drivers' turn-on and the sense kick.
     - doc/mc.rst 20 kB, doc/mc_wakeup.rst 26 kB (make mc MC_SET=wakeup, 30 samples each on commit 81638cc); reading of signoff/pending
   * - A cascode under both Miller capacitors removes the brake (second mend plan)
     - release at ff_hot: the cascode's source must be lifted with charge from vcmfb, and the loads' own coupling alone lets the common mode pass 0.55 V
     - serious
     - Only half of each Miller capacitor goes to the cascode. The cascode's gate is not the diode line ds, which would leave its mirror in triode, but sits 0.25 V above it on a 7 kohm rppd in the diode's drain, and the reference mirror carries the same cascode so that the output common mode stays at vocm.
     - wakeup_cm_max: at most 0.531 V (tt, H0); the common-mode loop broken at the load gates 90.5 deg (ff_hot, L0), core_op least saturation margin 56 mV over the three crossings of doc/crossings.rst (``--schematic``, commit 81638cc); wakeup_cm_max is missed at ff, bcs, 1.32 V, -20 C (0.586 V, signoff/pending)
   * - The kick's own slew moves its stop (second mend plan)
     - k couples to vcmfb through the kick device and the copy's overlap, and the stop moves to 27 to 72 uA
     - serious
     - The plan's PMOS cascode and inverter still stopped at the end of a race (98 to 124 uA on the bias bench), because the copy must first charge its own drain and k. The kick as built hangs k on a replica diode, so k has a defined level from release.
     - bias bench: kick_end_ua and k_min_mv at three corners (doc/bias.rst)
   * - A bridging capacitor across the first-stage sense resistors spends the differential margin (second mend plan)
     - ff_hot, H0: 0.34 pF a side costs 1 to 7 deg of a 5.6 deg margin
     - serious
     - The bridge was sized from loop_dm at ff_hot and H0: 12 um (0.22 pF) a side. Halving the sense resistance cost 0.4% of H3 gain, more than the start-up band leaves.
     - phase_margin_dm at ff_hot and H0: 57.6 deg extracted (signoff run on commit 0bb4451), 56.7 deg with 14 um on the schematic
   * - Pulling the first stage to vss drags the Cc plates (second mend plan)
     - burst with 200 mV of output: the floating plates keep the last burst's offset, a 35 to 45 mV differential step at release
     - moderate
     - Each Cc plate is tied to its own output in power-down, so a plate never holds an offset and its switch turns on between equal levels. Plates pulled to vss instead dipped the L codes by 20 mV more (doc/notes/wakeup_dip.rst step 13).
     - burst rows, whose input reverses across the gap
   * - Common-mode margin read with local loops open
     - ff_hot, L0: 44.5 deg at the error amplifier's input
     - serious
     - Broken at sense and sense_gate. Cascodes 8u/0.5u, XRT 8 kohm, bypass 13.5 um (doc/notes/common_mode_loop_margin.rst).
     - phase_margin_cm: 63.4 deg (ff_hot, L3, commit ca4f689)
   * - Pin tables leave ibias's direction and vocm's source open
     - NMOS sink on ibias: unbiased. 50 kohm on vocm: 123 ns wake-up
     - serious
     - Current flows into ibias, vocm from 1 kohm or less
     - wakeup deck, 50 kohm, commit ca4f689

Changes to the plan
-------------------

The ladder is 15 kohm per side, not the plan's 10 kohm, because the start-up band at H3 could not be met with 10 kohm (doc/notes/startup_h3.rst). The cases this change could break were worked through and simulated. No reviewer outside the design has read it yet.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Effect
     - Covered by
   * - Summing-node pole, H0 at ff_hot
     - the Thevenin resistance rises by half, so Cf_H went from 42 fF (scaled) to 54 fF
     - phase_margin_dm
   * - Cf_H pole with R_above, H3 at ss_cold
     - R_above rises by half and Cf_H is larger, so this pole falls
     - bandwidth_18db
   * - Ladder noise, H3
     - thermal noise of R_below and R_above rises by about the square root of 1.5
     - noise_stretch
   * - Gain against the source EMF
     - the rppd corner moves the H3 gain by 0.31% instead of 0.46%
     - gain_error, startup

Operating points at ss_cold
---------------------------

``signoff sim signoff/frivga.toml core_op --corner ss_cold --at code=0,7 --schematic`` reads the operating points that the review named, at 1.08 V and -20 C with res and cap at wcs. The bench probes nets inside the core by name, so it runs on the schematic cells.

=========================================  ==========  ==========
Quantity                                   L0          H3
=========================================  ==========  ==========
first-stage tail Vds                       190 mV      246 mV
common-mode amplifier tail Vds             120 mV      120 mV
summing node                               0.375 V     0.316 V
summing-node capacitance                   132 fF      136 fF
Cc switch at 0.55 V (selected range)       163 ohm     163 ohm
Cc switch at 0.35 V (selected range)       64 ohm      64 ohm
=========================================  ==========  ==========

The summing-node capacitance is the pair's Cgs and Cgb, its Cgd multiplied by one plus the first-stage gain, the source junctions of the seven tap gates and the two lead switches, and 20 fF of wire. The bias block's own bench at ss_cold is in doc/bias.rst.
