Drawn core
==========

frivga_core (ota1, ota2 and the common-mode amplifier, flattened) is drawn by layout/frivga_core.py from the kit's PCells (nmos, pmos, rppd, cmim, ptap1, ntap1) and written to build/layout/frivga_core.gds by ``make layout``. Every device size is in the table SIZES at the top of the script, with the number of equal parts the device is drawn as. ``make layout-image`` draws doc/img/frivga_core_layout.png.

.. image:: ../img/frivga_core_layout.png
   :width: 300

Floorplan
---------

The core is a single column of device rows, 136 x 244.5 um, with a wiring channel between every two rows. The stages follow the signal from top to bottom, so the summing nodes, the first-stage outputs and the outputs each lie in one channel between the rows they join. The differential halves are mirrored about the vertical axis.

.. list-table::
   :header-rows: 1

   * - Row, top to bottom
     - Contains
     - Placed there because
   * - tail
     - ota1 tail (10 parts of 8 fingers), five n-well ties
     - feeds cs1 to the pair below through one channel
   * - pair
     - ota1 input pair XM1/XM2 in its own n-well on cs1
     - sum_p and sum_n run in the channel above, o1p and o1n in the one below
   * - second
     - ota2 drivers XM5/XM6 around the ota1 loads XM3/XM4, substrate ties at the ends and on both sides of the loads
     - their gates and the loads' drains share the o1p/o1n channel
   * - loads
     - ota2 loads XM7/XM8
     - share the outp/outn channel with the drivers' drains
   * - switch
     - range switches XS*, zero resistors XRZ*
     - sit between the outputs and the Miller capacitors
   * - miller
     - Cc_L, Cc_H, Cc_H, Cc_L (XCLP, XCHP, XCHN, XCLN)
     - below the switches, mirrored about the axis
   * - cmfb_top, cmfb_pair, cmfb_mirror
     - common-mode amplifier: tails, PMOS mirror and power-down devices, pair in three n-wells with the degeneration bar, NMOS mirrors with a substrate tie in the middle
     - out of the signal path, under the caps
   * - cmfb_caps
     - XCM1, XCS1, XCS2, XCM2
     - outp parts on the left and outn parts on the right
   * - sense
     - output sense resistors XRS1 and XRS2, 12 bars of 25.775 um each
     - at the bottom, outp's chain on the left and outn's on the right, joined at sense in the middle

The ota1 common-mode sense resistors XR1 and XR2 (12 bars of 25.775 um each) stand on both sides of the second-stage rows, so mid and o1p/o1n reach them in the channel below the pair.

Wiring follows one scheme throughout. Every device brings its gate, drain and source out as Metal2 bars across its slot (gate bar above the device, drain bar over its middle, source bar below). A Metal3 stub runs from each bar to its net's Metal2 track in the channel above or below the row, and Metal4 columns join tracks of one net in different channels: o1p and o1n beside the second stage, and the supplies, vbp, outp and outn along the two edges. A MIM capacitor's bottom plate leaves on Metal5 to the left and its top plate on TopMetal1 upwards through a TopVia1, and both come down to Metal2 through a via stack. Every port is labelled on a Metal2 pin on its track. vcmfb and vload are separate nets here and are joined in cells/frivga.sp. Before it writes the GDS, the script checks that no two nets it drew touch or lie closer than the metal spacing, and it stops without a GDS if they do.

Matching
--------

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - ota1 input pair XM1 (A), XM2 (B)
     - common centroid D A B B A A B B A D, four parts of 4 fingers each, with a dummy of the same size at each end (all terminals on cs1)
   * - ota2 drivers XM5 (A), XM6 (B) and ota1 loads XM3 (C), XM4 (D)
     - A B B A A B, tie, C D D C, tie, B A A B B A, parts of 2 fingers
   * - ota2 loads XM7 (A), XM8 (B)
     - A B B A A B B A, parts of 4 fingers
   * - Cc_H and Cc_L
     - one row, Cc_L Cc_H Cc_H Cc_L, mirrored about the axis
   * - cmfb pair XM1 (A, gate on sense), XM2 (B, gate on vocm)
     - A B B A in three n-wells (A, B B, A), because each half has its own well on its source; parts of 4 fingers
   * - cmfb tails XMTS (S), XMTR (R), PMOS mirror XM7 (7), XM8 (8)
     - S R 7 8 8 7 R S, the mirror halves split in two parts each
   * - cmfb NMOS mirrors XM3 to XM6
     - 3 4 4 3, tie, 5 6 6 5, parts of 2 fingers
   * - output sense XRS1, XRS2
     - 12 bars each, all of one length and orientation, side by side in one row

Every NMOS row has substrate ties (ptap1) at both ends and, in the second, switch and mirror rows, in the middle as well. The middle ties of the second and mirror rows came with the final sizes, whose wider rows left N+ up to 26 um from a tie (make rules and the kit's LU.b). Every n-well has 1 um ntap1 ties, the tail row five of them, so that every active area lies within 20 um of a tie of its own well or of the substrate (LU.a, LU.b).

The parts of a device are parallel copies, and the bars of a resistor are in series, so LVS merges them back into the schematic's devices. The cell files keep the schematic's devices unchanged, and only the cparasitic wire estimates were removed from frivga_ota1, frivga_ota2 and frivga_cmfb.

Results
-------

From ``signoff run signoff/core.toml`` on commit 4622e2b, which passed with the common-mode amplifier's pair at w=128u l=0.5u and its 2 kohm degeneration bar:

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - drc (kit KLayout deck)
     - 0 errors
   * - lvs
     - match
   * - frivga_core.area_um2
     - 33250
   * - frivga_core.wiring_fF
     - 1201.7
   * - bandwidth_18db at tt
     - 63.48 MHz
   * - bandwidth_18db at ss_cold
     - 53.89 MHz (limit 40 MHz)
   * - bandwidth_18db at ff_hot
     - 71.51 MHz

On the layout of commit 6271621, with the earlier pair, the same bench on the schematic cells, which have no wire estimates (``signoff sim signoff/core.toml ac --corner tt,ss_cold,ff_hot --schematic``), gave 64.26, 55.01 and 72.02 MHz against 63.25, 54.27 and 70.68 MHz extracted, so the drawn wiring cost 1.3 to 1.9% of bandwidth. The comparison of every loop and the wake-up is in extraction.rst.

Wiring capacitance of the signal nets, each net's total to every other net, read from the netlist that ``signoff run signoff/core.toml`` extracted on commit 6271621 (build/signoff/core/netlists/frivga_core.spice). The wider pair changed the common-mode amplifier's pair row and not the signal nets' tracks, and these figures were not read again:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Net
     - Wiring (fF)
   * - sum_p
     - 15.3
     - sum_n
     - 13.0
   * - o1p
     - 53.4
     - o1n
     - 54.6
   * - outp
     - 101.5
     - outn
     - 96.1
   * - vcmfb
     - 45.9
     - vload
     - 27.7
   * - cs1 (ota1 tail)
     - 98.5
     - sense (cmfb)
     - 49.2

sum_p lies 2.3 fF above sum_n because its track sits next to the tail row's source bars, while sum_n's sits next to the pair's gate bars. This is under 2% of the summing node's capacitance.

Configuration
-------------

signoff/core.toml lists frivga_core alone, with its layout and its schematic files. The bandwidth deck brings in the bias and ladder schematics itself (benches/include/amplifier.inc), because signoff holds a row to the schematic while any listed cell of its bench has no layout, and reports them as kit devices in no layout. signoff/frivga.toml lists frivga_bias, frivga_core (with the same layout) and frivga_ladder, so every bench there simulates the extracted core, and the loop benches instantiate frivga_core in place of its three blocks.

The extracted netlist is flat, so the block bench benches/blocks/core_op.sp, which probes nets inside the core by their hierarchical names, runs only on the schematic (``--schematic``).

Own rule measurement
--------------------

``make rules`` runs layout/rules.py on the drawn core. On the final drawing it reads 30 N+ areas and 10 substrate ties, lu_b_violations = 0 with the farthest N+ point 18.83 um from a tie (limit 20 um), and wide_space_violations = 0. The first drawing at the final sizes read 6 LU.b violations with a worst of 26.29 um, in the middle of the second-stage and mirror rows, which the kit's deck also flagged in the mirror row; the middle ties above mended both. CI runs ``make rules`` after ``make layout``.

Planted fault
-------------

tests/faults/miller_plate_on_wrong_output.patch is a deliberate test bug for the [[fault]] of signoff/core.toml: it draws the bottom plate of XCM2 on outp instead of outn, as a slip in copying the line of XCM1 would. The script's own clash check passes it, because the plate reaches a track of a real net. ``signoff run signoff/core.toml --only faults`` reports it caught by lvs: 7 MIM capacitors in the layout against 8 in the schematic, outn lacking a bottom plate and vcmfb a top plate.
