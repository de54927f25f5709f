* fixture shared by the benches

* static code pins through kit buffers, so the logic sees real cmos edges and levels
.subckt code_pins vdd vss range step1 step0 code=7
Vrange r_in vss {code >= 4 ? vdd : 0}
Vstep1 s1_in vss {code - 4*floor(code/4) >= 2 ? vdd : 0}
Vstep0 s0_in vss {code - 2*floor(code/2) >= 1 ? vdd : 0}
Xrange range r_in vdd vss sg13g2_buf_1
Xstep1 step1 s1_in vdd vss sg13g2_buf_1
Xstep0 step0 s0_in vdd vss sg13g2_buf_1
.ends code_pins

* receiver's bias generator: 10 uA mirrored from vdd by a kit pmos; its reference leg has its own supply
.subckt bias_source vdd vdd_ref vss ibias
Iref ref vss 10u
XMref ref ref vdd_ref vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMout ibias ref vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends bias_source

* vocm from the receiver through 1 kohm
.subckt vocm_source vss vocm
Vocm v vss 0.45
Rocm v vocm 1k
.ends vocm_source
