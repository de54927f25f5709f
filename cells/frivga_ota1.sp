* frivga_ota1: pmos input pair with resistor-set output common mode
.subckt frivga_ota1 vdd vss inp inn o1p o1n vbp pd

* tail, 80 bias units of 5 uA; at ss_cold and L0 it keeps its current with 0.19 V across it
XMT cs vbp vdd vdd sg13_lv_pmos w=400u l=0.5u ng=80 as=77.5p ad=76p ps=441u pd=430u

* input pair in its own n-well on the common source; l=0.2u keeps the summing node near 0.14 pF
XM1 o1p inp cs cs sg13_lv_pmos w=160u l=0.2u ng=16 as=33.4p ad=30.4p ps=187u pd=166u
XM2 o1n inn cs cs sg13_lv_pmos w=160u l=0.2u ng=16 as=33.4p ad=30.4p ps=187u pd=166u

* loads, 1/3.6 of the second-stage driver, gates at the output midpoint; l=0.5u keeps the
* midpoint pole above the common-mode crossover
XM3 o1p mid vss vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
XM4 o1n mid vss vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u

* common-mode sense, 40 kohm a side, above the devices' own output resistance
XR1 o1p mid vss rppd w=2u l=309.3u b=0
XR2 o1n mid vss rppd w=2u l=309.3u b=0

* bridge, so mid follows a fast common-mode rise at release; without it o1 overshoots by 0.17 V as the
* tail comes up and the drivers pull the outputs toward ground. sized against the h0 margin at ff_hot
XCB1 o1p mid cap_cmim w=12u l=12u
XCB2 o1n mid cap_cmim w=12u l=12u

* power-down pulls, so every release starts from one state whatever the last burst left
XP1 o1p pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 o1n pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends frivga_ota1
