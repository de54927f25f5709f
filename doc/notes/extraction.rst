Extracted core against the schematic
====================================

Every bench of signoff/frivga.toml simulates frivga_core as Magic extracts it from build/layout/frivga_core.gds (devices with their drawn junctions, and the wiring capacitance of every net), with the bias block, the ladders and the control logic as schematics. The table compares it with the same cells simulated as schematics, which carry no wire estimates.

- Extracted: ``signoff run signoff/frivga.toml``, on the commit that added this note.
- Schematic: ``signoff sim signoff/frivga.toml ac loop_dm loop_cm wakeup --schematic --corner tt,ss_cold,ff_hot --at code=0,1,2,3,4,5,6,7``, on the same cells.

Each margin is the worst over the eight codes and each wake-up the longest, with the code named.

=========================  ==================  ==================  ===============
Figure                     Corner              Schematic           Extracted
=========================  ==================  ==================  ===============
bandwidth at H3            tt                  64.26 MHz           63.25 MHz
                           ss_cold             55.01 MHz           54.27 MHz
                           ff_hot              72.02 MHz           70.68 MHz
                           ss, 1.08 V, 85 C    47.27 MHz           46.65 MHz
differential margin        tt                  67.0 deg (H0)       66.4 deg (H0)
                           ss_cold             73.1 deg (H0)       71.9 deg (H0)
                           ff_hot              60.8 deg (H0)       60.6 deg (H0)
common-mode margin         tt                  65.5 deg (L3)       63.5 deg (L3)
                           ss_cold             73.8 deg (L0)       70.7 deg (L0)
                           ff_hot              60.0 deg (L3)       59.1 deg (L3)
wake-up                    tt                  83.6 ns (L3)        87.2 ns (L3)
                           ss_cold             80.7 ns (L0)        94.7 ns (L3)
                           ff_hot              79.4 ns (L3)        81.9 ns (L3)
=========================  ==================  ==================  ===============

The row at ss, 1.08 V and 85 C is the project's own row bandwidth_18db_hot_low_supply. Every figure meets its row on the extracted core.

Budget and what the wiring took
-------------------------------

Before drawing, the cells carried wire estimates of 30 fF on the first-stage tail, 10 fF on each first-stage output, 40 fF on each output, 30 fF on vcmfb and 10 fF on the common-mode sense. With them the hot slow crossing read 47.4 MHz and the worst differential margin 60.4 deg (doc/notes/bandwidth_hot_corner.rst), so the drawing had about 7 MHz of bandwidth and 5 deg of margin to spend. The drawn wiring is larger than the estimates on every signal net (doc/notes/layout.rst: 101.5 fF on outp, 54.6 fF on o1n, 98.5 fF on the tail, 45.9 fF on vcmfb, 49.2 fF on the sense), yet it costs only 1.3 to 1.9% of bandwidth and at most 1.2 deg of differential margin. The wiring is small beside the capacitors already on those nets: about 0.1 pF on each output beside the 0.5 pF load, the 0.86 pF common-mode Miller capacitor and the 0.38 pF sense bypass, and about 54 fF on each first-stage output beside the 0.64 pF of Cc_H.

Wake-up at ss_cold
------------------

The wake-up at ss_cold grows by 14 ns, much more than elsewhere, although the waveforms differ little. In both, the output common mode rises past vocm to a peak 60 ns after release (0.507 V on the schematic, 0.530 V extracted), swings under to 0.441 V near 78 ns, and comes back slowly to 0.453 V at 90 to 95 ns. The 1% band around the final 0.449 V ends at 0.4535 V, and the slow return grazes it: on the schematic it stays inside from 80 ns, while on the extracted core it leaves the band again and enters for good at 94.7 ns. The row is met with 5.3 ns to spare. The slow return is the same tail that makes the dip and the overshoot (wakeup_dip.rst), which was not mended. The wake-up at every crossing on the extracted core is in doc/crossings.rst.
