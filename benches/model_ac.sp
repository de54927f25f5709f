frivga model closed-loop bandwidth, from the fixture of the transistor bench
.param code=7
.include include/fixture.inc

* frivga.osdi and frivga_model.inc (the fitted parameters and the model card) sit in the run folder
.include frivga_model.inc

Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Xvocm 0 vocm vocm_source
Xpins vdd 0 range step1 step0 code_pins code={code}
Vpd pd_in 0 0
Xpd pd pd_in vdd 0 sg13g2_buf_1
Xctrl range step1 step0 pd tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap0_n tap1_n tap2_n tap3_n tap4_n tap5_n tap6_n
+ cc_high cc_high_n cc_low cc_low_n power_down power_down_n vdd 0 frivga_ctrl
Rsp ep inp 50
Rsn en inn 50
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
Ndut vdd 0 inp inn outp outn vocm tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap0_n tap1_n tap2_n tap3_n tap4_n tap5_n tap6_n
+ cc_high cc_low power_down frivga_model

Vinp ep 0 dc 0.3 ac 0.5
Vinn en 0 dc 0.3 ac -0.5

.control
pre_osdi frivga.osdi
ac dec 100 1e5 1e10
let gain_db = db(v(outp) - v(outn))
meas ac gain_1mhz find gain_db at=1e6
let target = gain_1mhz - 3
meas ac bw_hz when gain_db=$&target fall=last
meas ac peak_db max gain_db
let bw_mhz = bw_hz/1e6
let peaking_db = peak_db - gain_1mhz
print bw_mhz peaking_db
write model_ac.raw v(outp) v(outn)
.endc
.end
