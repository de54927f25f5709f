.subckt frivga_bias vdd vss ibias pd pd_n vbp vcmfb

* input leg
* a pmos switch, because an nmos at the 0.8 V pin has little overdrive at ss_cold. 8u keeps its drop near 40 mV
XSI vcn pd ibias vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* 27 kohm sets the cascode gates 0.27 V above vn, for 37 mV of saturation margin on the output mirror at ff
* and 85 C
XR1 vcn vn vss rppd w=1u l=106u b=0
* 11 kohm holds the input mirror's drain 0.1 V below its gate. a cascode in its place would need vn to
* hold the vdsat of both devices, and vn falls short of that at ff and 85 C
XRD vn x1 vss rppd w=1u l=42u b=0
* 2 um2 per 10 uA, for about 4% sigma of the unit current; l=1u keeps vn light enough to charge
* through XR1 in 5 ns
XN1 x1 vn vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* output leg, six times the input. the mirror is 4% wider than six times, since the input mirror sits at a
* higher vds
XNC2 vbp vcn x2 vss sg13_lv_nmos w=12u l=0.5u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u
XN2 x2 vn vss vss sg13_lv_nmos w=12.5u l=1u ng=12 as=2.69p ad=2.38p ps=19.74u pd=17.06u

* master, twelve core units
XP1 vbp vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u

* power-down pulls
* minimum size, since the lines are static in power-down and these leak under 10 nA in operation
XSP vbp pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN1 vn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN2 vcn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wake-up kick on vcmfb
* at release the kick pulls vcmfb down from vdd until a 1/16 copy of one second-stage load
* outruns the 1 uA sink on k, so the loads stand at their threshold before the drivers come on.
* the sink follows vn, so the stop point holds over corners; with the pair off (outputs at the
* rail) the loads are held near 16 uA, under the ladder's pull-down, and cannot latch the outputs
XMD k vcmfb vdd vdd sg13_lv_pmos w=9.6u l=0.3u ng=2 as=3.26p ad=1.82p ps=20.56u pd=10.36u
XMS k vn vss vss sg13_lv_nmos w=0.2u l=1u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMK vcmfb k kd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* long, so it leaks little at ff_hot in power-down
XME kd pd_n vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSK k pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire estimates
XW1 vn vss cparasitic c=5f
XW2 vcn vss cparasitic c=5f
.ends frivga_bias
