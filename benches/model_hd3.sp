frivga model third harmonic at 400 mVppd output, 10 MHz, from the stimulus of the hd3 bench
.param code=7
.param gain_lin={pwr(10, (3*code - 3*(code >= 4))/20)}
.param vin_peak={0.2/gain_lin}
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

Vinp ep 0 sin(0.3 {vin_peak/2} 10meg)
Vinn en 0 sin(0.3 {-vin_peak/2} 10meg)

.control
pre_osdi frivga.osdi
tran 0.05n 1.1u 0 0.05n
write model_hd3.raw v(outp) v(outn)
.endc
.end
