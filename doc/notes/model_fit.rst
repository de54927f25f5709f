Model bandwidth at the first fit
================================

The first fit of model/frivga.va gave a closed-loop bandwidth at H3 of 80.8 MHz at tt against the transistors' 63.3 MHz, an error of +27.8% (``signoff sim signoff/frivga.toml model --corner tt --at code=7``). Two parts of the fit caused it.

The OTA was fitted with two poles and one zero from 1 kHz to 1 GHz. Above about 200 MHz the open-loop gain of the extracted core falls faster than two poles and a zero allow, so the least-squares fit moved the first pole up to 3.1 MHz (the core's is 2.8 MHz) and traded the mid-band gain for the parasitic poles. The gain near the loop crossover (about 70 MHz at H3) came out some 10% high. The fit was then ended at twice the loop crossover of the range's highest-gain code, read from the core's own response with the ladder's feedback fraction. Over that band the residual was about 0.16 dB and 0.7 deg at tt.

The pair's input was first a plain capacitor. The core's input admittance holds the input pair's Miller share through the first stage, which reads as 1.1 pF below the first pole and 0.35 pF above it, with a conductance of about 13 uS in between. With the measured admittance in place of the capacitor, the closed loop moved from 65.2 to 63.3 MHz. The model carries that share as a capacitor in series with a resistor at each summing node (c_miller, r_miller), fitted from the admittance up to the loop crossover of the highest-gain code.

With both changes the error at H3 was -0.35% at tt, +0.42% at ss_cold and -0.40% at ff_hot (``make model CORNER=tt``, ``ss`` and ``ff``).

Bandwidth at the lower-gain codes of range H
============================================

That fit still ran low at H0 and H1 in the gain table (``make gain-table``). H0 has a feedback fraction of 0.256 against 0.105 at H3, so its loop crosses over at about 240 MHz at tt, beyond the band of the fit. There the core's gain lies 15 to 25% above two poles and a zero (4.4 against 3.5 at 200 MHz), because the fitted second pole (61 MHz) and zero (53 MHz) nearly cancel and leave a single pole. The extracted core holds a zero at 164 MHz and its two non-dominant poles form a pair at 291 MHz with a Q of 0.72. Range L shows the same shape, with the pair at 378 MHz.

The OTA now has a dominant pole, a zero and the non-dominant pair (p2, q2), fitted up to twice the loop crossover of the range's lowest-gain code (H0, L0). Over that band the fit misses the core by 0.04 dB and 0.2 deg rms at tt.

With the OTA alone H0 ran 8% high at tt and ff_hot. The pair's input conductance, which the Miller share holds at 13 uS above the first pole, rises to 68 uS at 200 MHz and 170 uS at 300 MHz, while the input capacitance falls from 0.37 to 0.28 pF by 500 MHz. Against the summing node's 1/rth of 324 uS at H0 this load is no longer small. Part of the gate capacitance (c_loss, 86 fF for range H at tt) is now placed behind a series resistor and inductor (r_loss 3.3 kohm, l_loss 1.2 uH, a resonance near 500 MHz), which follows the steep rise where a series RC rises too early and cost up to 4% at H1 and H2. The branch is fitted in siemens to what the Miller share leaves, over the OTA's band.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst difference, first cut
     - Worst difference, now
     - H3 (make model)
   * - tt
     - -12.5% (H0)
     - -1.97% (H2)
     - -0.91%
   * - ss_cold
     - -7.27% (H0)
     - +3.45% (L0)
     - -0.49%
   * - ff_hot
     - -9.49% (H0)
     - +1.37% (H0)
     - -0.81%

Large-signal ramp at ff_hot
===========================

The large-signal terms (headroom_high, headroom_low, knee, k3_first) are fitted from a slow differential ramp on the core's pair gates (benches/blocks/core_dc.sp). The first version of that deck broke the loop as core_ac.sp does, with 1e9 H from each summing node to its gate and the ramp through 1 F. It ran at tt and ss_cold, but at ff_hot the transient stopped on its first time step with "Timestep too small ... trouble with node vocm" (``make model CORNER=ff``), with reltol at 1e-5, at 1e-4 and at its default, with the gear method, and with 1 uF in place of 1 F. Each inductor carries the pair's gate leakage at ff_hot (0.15 nA at the operating point), and the stiff 1e9 H branch is the likely cause.

The ramp's deck now breaks the loop with 100 kohm and 1 uF. The operating point is still the closed-loop one (the leakage drops some 15 uV across the resistor, the same on both sides), and the gates follow the 8 us ramp to within 1e-4 because the break's time constant is 0.1 s. At tt the fit moved by less than 0.1% against the inductor break (knee 0.2380, k3_first 162 per V squared).
