frivga datasheet
================

frivga is a closed-loop fully differential variable-gain amplifier for the burst-mode receive path of an optical link, on IHP SG13G2 at 1.2 V. Its gain runs from 0 to 18 dB in 3 dB steps over two ranges, and it powers down between bursts and wakes up in under 100 ns. Unless a figure names another source, it comes from ngspice with the OTA and common-mode core (frivga_core) extracted from its drawn layout and the bias block, the ladders and the control logic as schematics with junction areas and estimated wire loads. No figure comes from a model yet.

Operation
---------

A two-stage Miller OTA is closed by one rppd ladder per side. The selected tap connects to the OTA input through a transmission gate at the virtual ground, so the gate carries no signal current. Range L (0 to 9 dB) and range H (9 to 18 dB) each switch in their own Miller capacitor at the output plate and their own lead capacitor at the summing node. The common-mode loop drives the second-stage loads and holds the outputs at vocm. With pd high every current source is off and the ibias leg is open.

Pins
----

=========  =========  ==================================================================
Pin        Direction  Description
=========  =========  ==================================================================
vdd, vss   supply     1.08 to 1.32 V
inp, inn   input      from a 50 ohm per side driver at 0.3 V common mode
outp, outn output     0.45 V common mode, 0.5 pF per side
vocm       input      output common-mode reference, 0.45 V, to a MOS gate only: no DC current
ibias      input      10 uA sunk from the receiver's bias generator, stopped in power-down
range      input      0 selects L, 1 selects H, static
step1/0    input      gain step within the range, static
pd         input      1 powers down
=========  =========  ==================================================================

Gain codes
----------

=====  =====  =====  =====
Code   Name   Gain   Tap
=====  =====  =====  =====
0      L0     0 dB   t0
1      L1     3 dB   t3
2      L2     6 dB   t6
3      L3     9 dB   t9
4      H0     9 dB   t9
5      H1     12 dB  t12
6      H2     15 dB  t15
7      H3     18 dB  t18
=====  =====  =====  =====

Code = 4 range + step. Gain is referred to the source EMF.

Curves
------

.. image:: img/closed_loop_gain.png

.. image:: img/wakeup.png

.. image:: img/loop_gain_h0.png

The three curves are drawn by ``make plots`` from ``signoff sim`` runs at tt.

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

The differential offset is the OTA's input offset, from the input pair and the first-stage loads, times the noise gain. A receiver that needs its output within 2% of the code's gain at 3 sigma must trim it or couple the output through an AC path; the circuit has no trim (signoff/pending, final_dm_band_under_mismatch). The common-mode offset fills the 4.5 mV band of output_cm_dc at 3 sigma; one sample of the 200 ends below it, by 0.5 mV at tt and 1.2 mV at ss_cold (signoff/pending, output_cm_dc_under_mismatch).

Performance
-----------

The table in README.md holds every row of the specification with its worst figure over the three corners and the run that made it.
