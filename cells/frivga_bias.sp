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
* a copy of one second-stage load (XMD) and a replica diode (XMR) share the sink on g, so k sits on the
* replica until the copy carries the whole sink. the follower XMK hangs from k through XMG, so it eases
* off as the loads near 32 uA and stops there, whatever vn's start or the kick's own slew
* opens the replica in power-down, so k and g rest low with no path from vdd
XSW rs pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* a quarter of the copy, at the loads' length so that its threshold follows theirs
XMR k k rs vdd sg13_lv_pmos w=2.4u l=0.3u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
* 1/16 of one load, so it carries the 2 uA sink when each load carries 32 uA
XMD k vcmfb vdd vdd sg13_lv_pmos w=9.6u l=0.3u ng=2 as=3.26p ad=1.82p ps=20.56u pd=10.36u
* a tenth of the follower, each in its own well, so g sits one follower threshold under k
XMG g g k k sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 2 uA, a fifth of the input mirror, so the loads stop at 32 uA: at 16 uA the drivers still pulled
* the outputs to 0.08 V at ss_cold and h0 when they came on. the ladders pull harder than 32 uA while
* the outputs are high, so the start from the rail still recovers (rail bench)
XMT g vn vss vss sg13_lv_nmos w=0.4u l=1u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* power-down pulls
* a pmos on k, since its gate lifts k at release where an nmos gate would pull k below vss
XSK vss pd_n k vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSG g pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* follower and enable
* minimum length keeps g light. with the copy four times the replica, the pull near the stop is about
* 1 mS per volt of vcmfb, a 3 ns approach on its 2.5 pF
XMK kd g vcmfb vcmfb sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 0.6 um wide, so the first edge is held to about 130 uA at tt and vcmfb falls over several ns, which
* spreads the charge that the common-mode miller capacitors draw from the outputs
XME kd pd_n vss vss sg13_lv_nmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* wire estimates
XW1 vn vss cparasitic c=5f
XW2 vcn vss cparasitic c=5f
.ends frivga_bias
