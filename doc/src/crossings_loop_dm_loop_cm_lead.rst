Both loops are read by Middlebrook's voltage and current injection in closed loop at every code. The differential loop is broken at the summing nodes (benches/loop_dm.sp) at 0 and 200 mV of differential DC output, and its margin is the worse of the two. The common-mode loop is broken at the error amplifier's input, between the sense network and the gate of the sense-side pair device (frivga_core's ports sense and sense_gate, benches/loop_cm.sp), so the local loops that the common-mode Miller capacitors close around the second-stage loads stay closed. The crossings are those of crossings/crossings.toml: every pairing of 1.08 and 1.32 V with -20 and 85 C for tt, ss and ff transistors (tt with typical passives, ss and ff with the passives at their own corner or at the opposite one), and the skewed transistors at 1.08 V and -20 C. Together with the sign-off corners ss_cold and ff_hot they cover every crossing of supply and temperature for the three transistor corners. signoff/frivga.toml lists the drawn core, so frivga_core is simulated as Magic extracts it from build/layout/frivga_core.gds, with the bias block, the ladders and the logic as schematics. A figure marked missed falls below the 55 deg of phase_margin_dm or the 50 deg of phase_margin_cm.
