* frivga_ladder: one side of the feedback network, taps switched at the virtual ground
.subckt frivga_ladder vdd vss in out sum tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap0_n tap1_n tap2_n tap3_n tap4_n tap5_n tap6_n cc_high cc_low

* string of 15 kohm, w=2u for matching; l = (r - 35.1 ohm) / 129.22 ohm/um at tt. At 15 kohm the
* rppd corner moves the h3 gain by 0.31% against the fixed 50 ohm source, against 0.46% at 10 kohm
* each tap sits slightly below (r_t - g rs)/(1 + g), so the ratio makes up the dc loop-gain error
* midway between ss_cold and ff_hot
XR1 in t18 vss rppd w=2u l=11.861u b=0
XR2 t18 t15 vss rppd w=2u l=4.298u b=0
XR3 t15 t12 vss rppd w=2u l=5.556u b=0
XR4 t12 t9 vss rppd w=2u l=6.883u b=0
XR5 t9 t6 vss rppd w=2u l=8.150u b=0
XR6 t6 t3 vss rppd w=2u l=9.162u b=0
XR7 t3 t0 vss rppd w=2u l=9.730u b=0
XR8 t0 out vss rppd w=2u l=58.264u b=0

* tap gates; the nmos half is 6u so ss_cold leaves it near 0.5 kohm, the pmos half stays at minimum
XN0 t0 tap0 sum vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XP0 t0 tap0_n sum vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN1 t3 tap1 sum vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XP1 t3 tap1_n sum vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN2 t6 tap2 sum vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XP2 t6 tap2_n sum vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN3 t9 tap3 sum vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XP3 t9 tap3_n sum vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN4 t12 tap4 sum vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XP4 t12 tap4_n sum vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN5 t15 tap5 sum vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XP5 t15 tap5_n sum vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN6 t18 tap6 sum vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XP6 t18 tap6_n sum vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* lead capacitors near cf r_above = c_sum (rs + r_below) at h0 and l0; cf_h is kept small
* because its pole with r_above sets the h3 bandwidth
XCFH out fh cap_cmim w=6u l=6u
XSFH fh cc_high sum vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XCFL out fl cap_cmim w=9.8u l=9.8u
XSFL fl cc_low sum vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u

* wiring
XW1 sum vss cparasitic c=20f
.ends frivga_ladder
