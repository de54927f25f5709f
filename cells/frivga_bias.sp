.subckt frivga_bias vdd vss ibias pd pd_n vbp

* input leg
* a pmos switch, because an nmos at the 0.7 V pin has little overdrive at ss_cold. 8u keeps its drop near 40 mV
XSI vcn pd ibias vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* 20 kohm sets the cascode gates 0.2 V above vn, which leaves the mirror about 0.22 V of vds
XR1 vcn vn vss rppd w=1u l=76u b=0
* cascode at the mirror's current density
XNC1 vn vcn x1 vss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* 3 um2 per 10 uA for about 2% sigma of the unit current, still light enough that vn charges in 6 ns
XN1 x1 vn vss vss sg13_lv_nmos w=2u l=1.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* output leg, six times the input
XNC2 vbp vcn x2 vss sg13_lv_nmos w=12u l=0.5u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u
XN2 x2 vn vss vss sg13_lv_nmos w=12u l=1.5u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u

* master, twelve core units
XP1 vbp vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u

* power-down pulls
* minimum size, since the lines are static in power-down and these leak under 10 nA in operation
XSP vbp pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN1 vn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN2 vcn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
XW1 vn vss cparasitic c=5f
XW2 vcn vss cparasitic c=5f
.ends frivga_bias
