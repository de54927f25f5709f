frivga datasheet
================

frivga is a closed-loop fully differential variable-gain amplifier for the burst-mode receive path of an optical link, on IHP SG13G2 at 1.2 V with sg13_lv MOS, rppd resistors and cap_cmim capacitors. Its gain runs from 0 to 18 dB in 3 dB steps over two ranges, its closed-loop bandwidth at 18 dB is at least 40 MHz at every corner, and it wakes from power-down in under 100 ns, so it can be powered down between bursts. Supply is 1.08 to 1.32 V and temperature -20 to 85 C.

Block diagram
-------------

::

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

   ibias -> frivga_bias -> vbp
   range, step[1:0], pd -> frivga_ctrl -> tap selects, Cc and Cf selects, power-down lines

A two-stage Miller OTA is closed by one 15 kohm rppd ladder per side. The selected tap reaches the OTA input through a transmission gate at the virtual ground, so the gate carries no signal current and adds no gain error or distortion. Range L and range H each switch in their own Miller capacitor (Cc_L of 1.6 pF, Cc_H of 0.64 pF) at the output plate, through a long-channel NMOS, and their own lead capacitor at the summing node. The common-mode amplifier senses the outputs through rppd resistors and drives the second-stage loads, which it can turn fully off, so the outputs return to vocm from any start state.

Pins
----

==========  =========  ==================================================================
Pin         Direction  Description
==========  =========  ==================================================================
vdd, vss    supply     1.08 to 1.32 V
inp, inn    input      from a 50 ohm per side driver at 0.3 V common mode
outp, outn  output     0.45 V common mode, 0.5 pF per side
vocm        input      output common-mode reference, 0.45 V, to a MOS gate only (no DC current); drive it from 1 kohm or less, as every testbench does, because a 50 kohm source fails the 100 ns wake-up
ibias       input      10 uA sourced into the pin by the receiver's bias generator (current flows into ibias), stopped in power-down
range       input      0 selects L, 1 selects H, static
step1/0     input      gain step within the range, static
pd          input      1 powers down
==========  =========  ==================================================================

The digital pins are CMOS levels on vdd. Gain is referred to the source EMF.

Gain codes
----------

Code = 4 range + step.

=====  =====  =====  =====  ============
Code   Name   Gain   Tap    Compensation
=====  =====  =====  =====  ============
0      L0     0 dB   t0     Cc_L
1      L1     3 dB   t3     Cc_L
2      L2     6 dB   t6     Cc_L
3      L3     9 dB   t9     Cc_L
4      H0     9 dB   t9     Cc_H
5      H1     12 dB  t12    Cc_H
6      H2     15 dB  t15    Cc_H
7      H3     18 dB  t18    Cc_H
=====  =====  =====  =====  ============

Power-down and wake-up
----------------------

With pd high every current source is off, the ibias leg is open and the supply current is under 2 uA at ff_hot (1.65 uA). The control logic holds code L0 with both Miller capacitor switches open while pd is asserted, whatever range and step are, so every select line is defined in power-down. The first stage and the Miller plates are pulled to a fixed state in power-down, so a release after a burst starts as a release after a long power-down does. After pd is released the selects move to the code of range and step, a kick in the bias block brings the second-stage loads to 32 uA, and the outputs settle within 1% of their final values in at most 48.2 ns (H0 at tt), 45.6 ns at ss_cold and 45.7 ns at ff_hot, on the extracted core (``signoff run signoff/frivga.toml``, commit ca4f689). After 0.2 us of power-down from operation with the opposite output the release takes at most 52.9 ns (L0 at ss_cold). Range and step are static pins and must be set before pd is released.

In power-down the outputs rest near 0.30 V, the input common mode, through the ladders. While waking they dip when the drivers turn on, about 20 to 25 ns after release, at the H codes. The common mode then falls at most 0.043 V below its power-down level (0.040 V after a gap), and the lowest single output is 0.098 V at ss_cold and H0 (0.087 V after a gap) and at least 0.119 V at every other code and corner. At the L codes the common mode stays within 0.01 V of its power-down level, and it stays under 0.532 V at every code and corner (same run). A receiver must ignore the first 100 ns after release. doc/mc_wakeup.rst gives the wake-up at L3 and H3 and the burst at H3 under mismatch at ss_cold, on the circuit of commit 81638cc, before the common-mode amplifier's cascodes and bypass took their present sizes.

With pd low during a 1 us supply ramp, the outputs stand within 1% of their final values by the end of the ramp at every code and corner.

Electrical characteristics
--------------------------

The table is in doc/characteristics.rst, written by ``make datasheet`` from a whole ``signoff run signoff/frivga.toml``, whose name it gives. Its Source column says what was simulated:

- extracted core: frivga_core (ota1, ota2 and the common-mode amplifier) as Magic extracts it from the drawn layout, with the bias block, the ladders and the control logic as schematics (kit devices with junction areas and estimated wire loads, the logic as the kit's cell netlists);
- model and extracted core: the Verilog-A model, fitted from block simulations of the same cells at the same corner, against the closed loop on the extracted core;
- RTL around the model, RTL and mapped netlist, routed logic: the control logic in Icarus and in the OpenROAD flow, on which no analog corner bears.

.. include:: characteristics.rst

The corners are tt (1.2 V, 27 C), ss_cold (ss transistors with wcs resistors and capacitors, 1.08 V, -20 C) and ff_hot (ff transistors with bcs passives, 1.32 V, 85 C). The crossings of those ranges (ss at 1.08 V and 85 C, ff at 1.08 V and 85 C, and others) are recorded in doc/crossings.rst, from ``make crossings`` on commit 81638cc, before the common-mode amplifier's cascodes and bypass took their present sizes. The lowest bandwidth at H3 there is 47.57 MHz, at ss transistors with wcs passives, 1.08 V and 85 C.

Stability
---------

Both loops are read in closed loop by Middlebrook's voltage and current injection (``make loop``). The differential loop is broken at the summing nodes, and its margin is at least 57.1 deg (ff_hot, H0, ``signoff run signoff/frivga.toml`` on commit ca4f689, as every figure of this section at the corners). The common-mode loop is broken at the error amplifier's input, between the sense resistors with their bypass capacitors and the gate of the sense-side pair device, so the local loops that the common-mode Miller capacitors close around the second-stage loads stay closed. Its margin is at least 63.4 deg (ff_hot, L3), with its crossover near 24 MHz. Broken at the load gates instead, where those local loops open with it, the same loop reads at least 104.9 deg (phase_margin_cm_load), which does not describe the common-mode loop alone. doc/crossings_loop_dm_loop_cm.rst gives both loops at every code at the fourteen crossings of supply, temperature and process, where the least margins are 57.0 deg differential and 62.7 deg common mode (``make crossings CROSSING_BENCHES="loop_dm loop_cm"`` on commit ca4f689).

Offset
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Source and run
   * - input-referred differential offset, one sigma
     - 1.15 mV
     - the final differential output at H3 under mismatch (sigma 10.2 mV over 200 samples at tt and at ss_cold, start-up and wake-up sweeps of ``make mc`` on the extracted core, doc/mc.rst) divided by the noise gain of 8.9
   * - output differential offset at H3, one sigma
     - 10.2 mV (5.1% of a 200 mV output)
     - the same sweeps
   * - output common-mode offset from vocm, one sigma
     - 1.5 mV (1.48 mV at tt, 1.50 mV at ss_cold)
     - the same sweeps
   * - gain error at H3, one sigma
     - 0.0207 dB (0.0208 dB at ss_cold)
     - 200 samples of ``make mc`` on the extracted core

The differential offset is the OTA's input offset, from the input pair and the first-stage loads, times the noise gain. A receiver that needs its output within 2% of the code's gain at 3 sigma must trim it or couple the output through an AC path. The circuit has no trim.

Control logic
-------------

rtl/frivga_ctrl.sv decodes range, step and pd into seven one-hot tap selects with their complements, the two range selects with their complements and two buffered power-down lines. It is combinational and has no clock. Yosys maps it to 45 sg13g2 cells, which the analog benches simulate as the kit's cell netlists (cells/frivga_ctrl.sp).

.. list-table::
   :header-rows: 1

   * - Output
     - Function
   * - tap0 ... tap6
     - one-hot tap select of the code, tap3 for both L3 and H0
   * - tap0_n ... tap6_n
     - complements, for the PMOS halves of the transmission gates
   * - cc_high, cc_low
     - range H and range L compensation, about 1.2 pF of switch gates each
   * - cc_high_n, cc_low_n
     - complements
   * - power_down, power_down_n
     - buffered pd, to the bias, the core and the common-mode amplifier

In power-down the decode sees code L0. With pd low, an unknown range or step gives unknown taps and selects in simulation, so a missing configuration cannot pass unseen. The reset test runs the RTL and the mapped netlist in Icarus with pd asserted from time 0 and range and step unknown: no output is unknown (logic_reset). The logic bench runs the RTL in ngspice through d_cosim around the model, and checks the gain at 1 MHz and the select lines at every range, step and pd combination, and the outputs at vocm in power-down (logic_bench).

The flow script (flow/run_flow.py, ``make flow``) takes the RTL through the kit's stock OpenROAD flow to a routed block of 100 um by 100 um of core, timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate. Its constraints (flow/frivga_ctrl.sdc) set a virtual clock of 10 ns, 2 ns of input and output delay on every pin and 1.2 pF on cc_high and cc_low. The routed block is synthesised by the flow's own Yosys step from the same RTL, so its cells are not those of cells/frivga_ctrl.sp. The flow's LVS is not run, because it fails as installed.

Model
-----

model/frivga.va is a Verilog-A model of the amplifier, compiled by OpenVAF. It has the ports of the transistor circuit's analog core and reads the control lines as the circuit sees them (the taps and their complements, cc_high, cc_low and power_down), so the control logic drives it as it drives the transistors. It holds:

- the two-stage OTA of each range as DC gain, a dominant pole, the nulling zero and the pair of non-dominant poles that the extracted core shows;
- each ladder as the input and feedback fractions of each tap with the Thevenin resistance at the summing node, the summing node's capacitance, the lead capacitor, the input pair's Miller share and the loss that its gate shows above 100 MHz;
- the output common-mode loop, the output swing limits and the stages' third-order terms, and a wake-up state that moves from power-down to active as a first-order lag.

frivga/model_fit.py takes every fitted parameter from block simulations at the corner: an AC run and a slow input ramp of the extracted core with its closed-loop operating point and its ladder loads, an AC run of the ladder at every tap, and the bias block's wake-up bench, whose 2% settling time sets the wake-up constant. ``make model CORNER=tt`` (ss, ff) fits the model and compares its closed-loop bandwidth at H3 with the transistors' from the same source and load (model_bandwidth). doc/model_gain_table.rst compares every code at every corner (``make gain-table``), and doc/model_two_tone.rst holds a long two-tone record at every code (``make two-tone``).

The model's wake-up follows the bias block alone. Its time constant is 6.3 ns at tt, from the bias block's 24.7 ns of settling, where the transistors take 63 to 95 ns to settle, and it shows no dip. Its third harmonic at H3 agrees with the transistors' at 1 MHz (-84.6 against -85.0 dBc at tt) but reads 7 to 14 dB lower at 10 MHz, where the transistors' distortion grows with frequency in ways the model does not hold, the Cc_H switch resistance among them (doc/model_two_tone.rst). Its two-tone figures are therefore optimistic at 10 MHz, and the transistor circuit's distortion is the one measured by the hd3 and sim benches.

Curves
------

The curves are drawn by ``make plots`` from ``signoff sim`` runs at tt on the extracted core of commit ca4f689. The loop-gain curves show the differential loop at 0 V DC output, with magnitude and phase on their own axes and the crossover, the phase margin and the gain margin marked.

.. image:: img/closed_loop_gain.png

.. image:: img/wakeup.png

.. image:: img/loop_gain_h0.png

.. image:: img/loop_gain_h3.png

Layout
------

.. image:: img/frivga_core_layout.png

frivga_core is drawn by layout/frivga_core.py with klayout.db and the kit's PCells (``make layout``), on 136 um by 250.5 um (34066 um2). The input pair is a common-centroid array with dummies, the second-stage halves are interdigitated, and Cc_H and Cc_L sit symmetrically between the stages (doc/notes/layout.rst). signoff run signoff/core.toml checks it for DRC and LVS and simulates its extracted netlist. The ladders, the bias block and the control logic are not drawn.

Unmet and stretch figures
-------------------------

Every binding row of the specification is met at every corner. These figures are not:

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - Best figure
     - Record
   * - bandwidth at 18 dB, stretch row
     - 60 MHz
     - 54.8 MHz at ss_cold
     - characteristics table; stretch rows gate nothing
   * - start-up at H3 at ff, bcs, 1.08 V, 85 C
     - within 1% of the gain
     - 1.13% below (final_dm 197.73 mV)
     - doc/crossings.rst, doc/notes/startup_h3.rst, signoff/pending
   * - start-up band at H3 over the corners
     - half of the 1% band
     - 86% of it (+0.86% at ss_cold, -0.84% at ff_hot)
     - doc/notes/startup_h3.rst, signoff/pending
   * - final differential output under mismatch
     - within 2% at H3
     - sigma 10.2 mV (5.1%)
     - doc/mc.rst, signoff/pending
   * - wake-up to 1%
     - 60 ns
     - 70.5 ns (ss_cold, H0), 67.0 ns (ff_hot, L3)
     - doc/notes/wakeup_dip.rst, signoff/pending
   * - output common mode after release
     - 0.35 to 0.55 V from its first entry into that window on
     - 0.196 V (ss_cold, H3), 0.183 V after a gap
     - doc/notes/wakeup_dip.rst, signoff/pending
   * - lowest output after release
     - at least 0.1 V
     - 0.072 V (ss_cold, H0), 0.064 V after a gap
     - doc/notes/wakeup_dip.rst, signoff/pending

The noise stretch row (15 nV/rtHz at 10 MHz and 18 dB) is met. Its figure comes from .noise.
