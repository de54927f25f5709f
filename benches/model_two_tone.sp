frivga model two-tone at 9 and 11 MHz, from the fixture of the transistor bench
.param code=7
.param tone=0.01
.include include/fixture.inc

* the control lines at the rails, as the control netlist holds them at a static code; its cells
* are left out because they would slow the long transient tenfold and carry no signal
.subckt model_lines vdd t0 t1 t2 t3 t4 t5 t6 n0 n1 n2 n3 n4 n5 n6 high low pd code=7
.param tap={code - (code >= 4)}
Vt0 t0 0 {tap == 0 ? vdd : 0}
Vt1 t1 0 {tap == 1 ? vdd : 0}
Vt2 t2 0 {tap == 2 ? vdd : 0}
Vt3 t3 0 {tap == 3 ? vdd : 0}
Vt4 t4 0 {tap == 4 ? vdd : 0}
Vt5 t5 0 {tap == 5 ? vdd : 0}
Vt6 t6 0 {tap == 6 ? vdd : 0}
Vn0 n0 0 {tap == 0 ? 0 : vdd}
Vn1 n1 0 {tap == 1 ? 0 : vdd}
Vn2 n2 0 {tap == 2 ? 0 : vdd}
Vn3 n3 0 {tap == 3 ? 0 : vdd}
Vn4 n4 0 {tap == 4 ? 0 : vdd}
Vn5 n5 0 {tap == 5 ? 0 : vdd}
Vn6 n6 0 {tap == 6 ? 0 : vdd}
Vhigh high 0 {code >= 4 ? vdd : 0}
Vlow low 0 {code >= 4 ? 0 : vdd}
Vpd pd 0 0
.ends model_lines

* frivga.osdi and frivga_model.inc (the fitted parameters and the model card) sit in the run folder
.include frivga_model.inc

Vdd vdd 0 {vdd}
Xvocm 0 vocm vocm_source
Xlines vdd tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap0_n tap1_n tap2_n tap3_n tap4_n tap5_n tap6_n
+ cc_high cc_low power_down model_lines code={code}
Rsp ep inp 50
Rsn en inn 50
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
Ndut vdd 0 inp inn outp outn vocm tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap0_n tap1_n tap2_n tap3_n tap4_n tap5_n tap6_n
+ cc_high cc_low power_down frivga_model

* each tone's differential amplitude is 2*tone at the source EMF
Vp9 ep xp sin(0.3 {tone} 9meg)
Vp11 xp 0 sin(0 {tone} 11meg)
Vn9 en xn sin(0.3 {-tone} 9meg)
Vn11 xn 0 sin(0 {-tone} 11meg)

.control
pre_osdi frivga.osdi
tran 0.2n 9u 0 0.2n
write model_two_tone.raw v(outp) v(outn)
.endc
.end
