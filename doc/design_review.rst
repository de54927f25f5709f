Design review
=============

The plan of frivga was reviewed before design work by reviewers who had only the specification and the plan, and a second reading of the plan added one case. This table holds every fault they showed, how the circuit answers it and the row or run that covers it. Figures are from the schematic with junction areas and estimated wire loads. Unless a line names another command, they come from ``signoff run signoff/frivga.toml``.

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
     - phase_margin_dm: worst 62.1 deg (ff_hot, H0). bandwidth_18db: worst 46.2 MHz (ss_cold). Summing node at L0 132 fF at ss_cold and 135 fF at tt, 138 fF at tt and H0 (``signoff sim signoff/frivga.toml core_op``)
   * - Transmission-gate Cc switches with a dead band
     - ss_cold, H3, 400 mVppd at 10 MHz: 0.15 to 6 kohm over the swing, HD3 of -44 to -49 dBc
     - serious
     - Each Cc is switched at the output plate by an NMOS of w=80u l=1u in series with an rppd of 0.81 kohm.
     - hd3: worst -73.3 dBc (ss_cold). Switch 160 ohm at 0.55 V and 63 ohm at 0.35 V at ss_cold, 91 and 56 ohm at tt (``core_op``, code H3 with 200 mV differential output). loop_dm at 200 mV differential output.
   * - Second-pole budget without C1
     - tt, H0: p2 at 530 to 640 MHz, 5 to 7 deg less margin
     - moderate
     - Second stage at 600 uA a side (gm2 6.5 mS at tt), Rz of 0.81 kohm rppd plus the switch. Cc_H is 0.85 pF and Cc_L 1.6 pF.
     - phase_margin_dm over corners: 62.1 to 111.2 deg
   * - Output common mode latched at vdd after release
     - ss_cold, L0 and L1: CMFB on part of the first-stage loads cannot pull the outputs off the rail
     - serious
     - The CMFB drives the second-stage PMOS loads and can turn them fully off. The first stage sets its own common mode with two rppd resistors.
     - wakeup and startup, with their final values checked against vocm and the code's gain: met at every code and corner. function_corners met.
   * - Power-down current without the ibias source
     - ff_hot, pd asserted: 10.3 uA against 5 uA
     - serious
     - The ibias leg opens through a PMOS switch in power-down. The benches hang the ibias source from vdd through a kit PMOS mirror.
     - power_down_current: 1.44 uA at ff_hot
   * - Logic slack rows with no constrained path
     - the combinational logic has no clock, so slack is infinite or a sentinel
     - moderate
     - Not built yet. The flow's SDC must set a virtual clock of 10 ns with input and output delays on every pin.
     - logic_setup_slack, logic_hold_slack, signoff/pending
   * - Longest CI run underestimated
     - the whole make-sim transient at tt
     - moderate
     - The sim bench runs 11.4 us: wake-up, two cycles of 2 MHz at each code, and a two-tone.
     - ``signoff sim signoff/frivga.toml sim --corner tt``: 89 s. The whole ``signoff run``: 6 min 27 s on 8 cores.
   * - Diode-loaded CMFB amplifier with too little gain (second reading)
     - a 10% change of the second-stage current needs 17 mV of common-mode error, 3.7% of vocm
     - serious
     - The error amplifier has a high-impedance output: a degenerated PMOS pair with two tails, three mirrors onto vcmfb, and Miller capacitors of 0.43 pF from vcmfb to each output. It can still pull vcmfb to vdd. Its PMOS mirror runs at the loads' current density, so the mirrors add no systematic offset.
     - Final common mode 0.4467 to 0.4481 V over 24 wakeup runs, within 3.3 mV of 0.45 V (budget 4.5 mV). The vocm pin sits 4.1 to 4.9 mV low, because the reference network draws that current through the bench's 1 kohm, and the amplifier's offset puts the outputs 0.8 to 2.9 mV above the pin (``signoff sim signoff/frivga.toml core_op --at code=7``, run at tt, ss_cold and ff_hot). phase_margin_cm: worst 80.4 deg. The project's own row output_cm_dc holds the final common mode within 1% of vocm at every code and corner.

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

``signoff sim signoff/frivga.toml core_op --corner ss_cold --at code=0,7`` reads the operating points that the review named, at 1.08 V and -20 C with res and cap at wcs.

=========================================  ==========  ==========
Quantity                                   L0          H3
=========================================  ==========  ==========
first-stage tail Vds                       191 mV      246 mV
summing node                               0.373 V     0.316 V
summing-node capacitance                   132 fF      136 fF
Cc switch at 0.55 V (selected range)       160 ohm     160 ohm
Cc switch at 0.35 V (selected range)       63 ohm      63 ohm
=========================================  ==========  ==========

The summing-node capacitance is the pair's Cgs and Cgb, its Cgd multiplied by one plus the first-stage gain, the source junctions of the seven tap gates and the two lead switches, and 20 fF of wire. The bias block's own bench at ss_cold is in doc/bias.rst.
