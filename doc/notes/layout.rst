Drawn core
==========

frivga_core (ota1, ota2 and the common-mode amplifier, flattened) is drawn by layout/frivga_core.py from the kit's PCells (nmos, pmos, rppd, cmim, ptap1, ntap1) and written to build/layout/frivga_core.gds by ``make layout``. Every device size is in the table SIZES at the top of the script, with the number of equal parts the device is drawn as. ``make layout-image`` draws doc/img/frivga_core_layout.png.

.. image:: ../img/frivga_core_layout.png
   :width: 300

Floorplan
---------

The core is a single column of device rows, 136 x 252.5 um (34338 um2), with a wiring channel between every two rows. The stages follow the signal from top to bottom, so the summing nodes, the first-stage outputs and the outputs each lie in one channel between the rows they join. The differential halves are mirrored about the vertical axis.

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
     - range switches XS*, zero resistors XRZ*, power-down ties XPH*/XPL* beside their switches, first-stage pulls XP1/XP2 at the ends, bridge capacitors XCB1/XCB2 in the middle, substrate ties at the ends, between the switches and on both sides of the bridge
     - sit between the outputs and the Miller capacitors, and reach o1p, o1n, mid and pd in the channel above
   * - miller
     - Cc_L, Cc_H, Cc_H, Cc_L (XCLP, XCHP, XCHN, XCLN)
     - below the switches, mirrored about the axis
   * - cmfb_top, cmfb_pair, cmfb_mirror
     - common-mode amplifier: tails, PMOS mirror and power-down devices, pair in three n-wells with the degeneration bar, NMOS mirrors with their output cascodes, the cascode bias bars XRT/XRT2 and the power-down sinks XMP3 to XMP5
     - out of the signal path, under the caps
   * - cmfb_caps
     - XCM3, XCM1, XCS1, XCS2, XCM2, XCM4
     - outp parts on the left and outn parts on the right, the cascode source s on both outer capacitors
   * - sense
     - output sense resistors XRS1 and XRS2, 12 bars of 25.775 um each
     - at the bottom, outp's chain on the left and outn's on the right, joined at sense in the middle

The ota1 common-mode sense resistors XR1 and XR2 (12 bars of 25.775 um each) stand on both sides of the second-stage rows, so mid and o1p/o1n reach them in the channel below the pair.

Wiring follows one scheme throughout. Every device brings its gate, drain and source out as Metal2 bars across its slot (gate bar above the device, drain bar over its middle, source bar below). A Metal3 stub runs from each bar to its net's Metal2 track in the channel above or below the row, and Metal4 columns join tracks of one net in different channels: o1p and o1n beside the second stage, mid on the axis, and the supplies, vbp, pd, outp and outn along the two edges. A MIM capacitor's bottom plate leaves on Metal5 to the left and its top plate on TopMetal1 upwards through a TopVia1, and both come down to Metal2 through a via stack. Every port is labelled on a Metal2 pin on its track. vcmfb and vload are separate nets here and are joined in cells/frivga.sp, and so are sense (the sense resistors and bypass capacitors) and sense_gate (the gates of the cmfb pair's XM1), each on a track of its own with its own pin. Before it writes the GDS, the script checks that no two nets it drew touch or lie closer than the metal spacing, and it stops without a GDS if they do.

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
   * - cmfb pair XM1 (A, gate on sense_gate), XM2 (B, gate on vocm)
     - A B B A in three n-wells (A, B B, A), because each half has its own well on its source; parts of 4 fingers
   * - cmfb tails XMTS (S), XMTR (R), PMOS mirror XM7 (7), XM8 (8)
     - S R 7 8 8 7 R S, the mirror halves split in two parts each
   * - cmfb NMOS mirrors XM3 to XM6 with the output cascodes XMC (C) and XMC6 (D)
     - 3 4 C, tie, C 4 3, tie, 5 6 D, tie, D 6 5, mirror parts of 2 fingers and cascode parts of one 4 um finger, each cascode part beside the mirror part it sits on
   * - cmfb Miller and bypass capacitors
     - XCM3 XCM1 XCS1 XCS2 XCM2 XCM4, mirrored about the axis
   * - ota1 bridge XCB1, XCB2
     - side by side on the axis between two substrate ties
   * - output sense XRS1, XRS2
     - 12 bars each, all of one length and orientation, side by side in one row

Every NMOS row has substrate ties (ptap1) at both ends and, in the second, switch and mirror rows, inside the row as well: two in the second row, four in the switch row and three in the mirror row. The wider rows would otherwise leave N+ more than 20 um from a tie (make rules and the kit's LU.b). Every n-well has 1 um ntap1 ties, the tail row five of them, so that every active area lies within 20 um of a tie of its own well or of the substrate (LU.a, LU.b).

The parts of a device are parallel copies, and the bars of a resistor are in series, so LVS merges them back into the schematic's devices. The cascode bias resistors XRT and XRT2 (w=1u l=31u) are drawn as two bars of 15.5 um, so that they fit the mirror row. The extracted netlist keeps the two bars, whose extra pair of heads adds 70 ohm (0.9%) to the 8 kohm. Every capacitor is drawn at its schematic size, the 13.5 um bypass included. The cell files keep the schematic's devices unchanged, and only the cparasitic wire estimates were removed from frivga_ota1, frivga_ota2 and frivga_cmfb.

Results
-------

From ``signoff run signoff/core.toml -j 2`` on commit 4425bf4, which passed:

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - drc (kit KLayout deck)
     - 0 errors
   * - lvs
     - 59 devices and 14 ports match
   * - frivga_core.area_um2
     - 34066
   * - frivga_core.wiring_fF
     - 1357.3
   * - bandwidth_18db at tt
     - 64.89 MHz
   * - bandwidth_18db at ss_cold
     - 54.81 MHz (limit 40 MHz)
   * - bandwidth_18db at ff_hot
     - 73.21 MHz

Wiring capacitance of the signal nets, each net's total to every other net, read from the netlist that the same run extracted. The earlier figures are from the drawing of commit 94a8ba8, extracted with ``signoff extract signoff/core.toml frivga_core``:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Before (fF)
   * - sum_p
     - 15.3
     - 15.3
   * - sum_n
     - 13.0
     - 13.0
   * - o1p
     - 66.3
     - 53.4
   * - o1n
     - 67.4
     - 54.6
   * - outp
     - 108.8
     - 102.0
   * - outn
     - 107.1
     - 96.8
   * - vcmfb
     - 43.1
     - 46.5
   * - vload
     - 27.9
     - 27.7
   * - cs1 (ota1 tail)
     - 98.5
     - 98.5
   * - sense (cmfb)
     - 47.9
     - 48.8
   * - mid (ota1)
     - 30.7
     - 17.8
   * - s (cmfb cascode source)
     - 32.0
     - (new)
   * - pd
     - 57.6
     - 10.0

The rows above the first-stage outputs were not moved, so the summing nodes keep their wiring. sum_p lies 2.3 fF above sum_n because its track sits next to the tail row's source bars, while sum_n's sits next to the pair's gate bars. This is under 2% of the summing node's capacitance. o1p, o1n and mid grew with the bridge and the pulls in the switch row. outp and outn grew with the power-down ties and the two added Miller capacitors, and now differ by 1.7 fF instead of 5.1 fF.

Changes for the cascoded error amplifier
----------------------------------------

The schematic gained output cascodes on both NMOS mirrors of the common-mode amplifier, a second pair of its Miller capacitors on the cascode source, a first-stage bridge and power-down pulls in ota1 and ota2. The drawing followed as listed here:

.. list-table::
   :header-rows: 1

   * - Part
     - Drawn
   * - XMC, XMC6 and XRT, XRT2
     - in the mirror row beside XM4 and XM6, the bars at the row's ends next to the power-down sinks, with two more ties in the row
   * - XMP5
     - beside XMP3 at the left end of the mirror row, its drain on s in the channel below
   * - XCM1, XCM2 (17 um), XCM3, XCM4 (17 um), XCS1, XCS2 (13.5 um)
     - one row, XCM3 and XCM4 outermost, mirrored about the axis
   * - XCB1, XCB2 (12 um)
     - in the middle of the switch row, with the central tie split into two on their sides
   * - XP1, XP2, XPHP, XPHN, XPLP, XPLN
     - in the switch row, XP1 and XP2 beside the Cc_L zero resistors on o1p and o1n, the Cc_L plate ties beside their switches and the Cc_H ones beside their zero resistors
   * - pd
     - a track in the channel above the switch row, joined to the cmfb's pd track by a Metal4 column on the right edge
   * - XKS, XKR (w=0.3u l=36u)
     - at the two ends of the cmfb's tail row, each between two n-well ties, gate on pd_n and drain on ccs or ccr in the channel below. At 36 um each channel's middle lies within 20 um of a tie (LU.a); 40 um did not

The Metal4 column of the cmfb's sense joins only the bypass capacitors' channel and the sense resistors' channel, and the pair's gates keep their track in the channel above the pair row with the sense_gate pin. That column moved 5 um outwards to stay clear of XCM3, and the one of pg 3 um inwards to stay clear of XKR's source stub. A device narrower than about 0.45 um has its gate bar lifted clear of its drain bar and a taller drain patch on Metal1, for the Metal1 area rule. The Cc_H power-down tie stands on the outer side of its zero resistor, because the planted fault's larger Cc_H puts a bottom-plate stub on the resistor's own line in the channel below.

Configuration
-------------

signoff/core.toml lists frivga_core alone, with its layout and its schematic files. The bandwidth deck brings in the bias and ladder schematics itself (benches/include/amplifier.inc), because signoff holds a row to the schematic while any listed cell of its bench has no layout, and reports them as kit devices in no layout. signoff/frivga.toml lists frivga_bias, frivga_core (with the same layout) and frivga_ladder, so every bench there simulates the extracted core, and the loop benches instantiate frivga_core in place of its three blocks.

The extracted netlist is flat, so the block bench benches/blocks/core_op.sp, which probes nets inside the core by their hierarchical names, runs only on the schematic (``--schematic``).

Own rule measurement
--------------------

``make rules`` runs layout/rules.py on the drawn core. On the current drawing it reads 41 N+ areas and 15 substrate ties, lu_b_violations = 0 with the farthest N+ point 15.11 um from a tie (limit 20 um), and wide_space_violations = 0. An earlier drawing at the first final sizes read 6 LU.b violations with a worst of 26.29 um, in the middle of the second-stage and mirror rows, which the kit's deck also flagged in the mirror row, and the ties inside those rows mended both. CI runs ``make rules`` after ``make layout``.

Planted faults
--------------

tests/faults/miller_plate_on_wrong_output.patch is a deliberate test bug for the [[fault]] of signoff/core.toml: it draws the bottom plate of XCM2 on outp instead of outn, as a slip in copying the line of XCM1 would. The script's own clash check passes it, because the plate reaches a track of a real net. ``signoff run signoff/core.toml -j 2`` reports it caught by lvs: 11 MIM capacitors in the layout against 12 in the schematic (parallel ones as one), outn lacking a bottom plate and vcmfb a top plate.

tests/faults/cc_high_from_range_low.patch, the fault of signoff/frivga.toml that draws and netlists Cc_H at the size of Cc_L, applies to the current tree (``git apply --check``). With it applied, ``make layout`` draws the core without clashes (145.2 x 250.5 um) and ``signoff extract signoff/core.toml frivga_core`` matches. That fault's own row was not run.
