frivga start-up on a supply ramp with pd low
.param code=7
.param gain_lin={pwr(10, (3*code - 3*(code >= 4))/20)}
.param vin_dc={0.2/gain_lin}
.include include/fixture.inc
.include ../cells/frivga.sp
.include ../cells/frivga_core.sp
.include ../cells/frivga_ctrl.sp

* supply and the receiver's bias reference ramp together over 1 us from zero
Vdd vdd 0 pwl(0 0 1u {vdd})
Vref vdd_ref 0 pwl(0 0 1u {vdd})
Xbias_source vdd vdd_ref 0 ibias bias_source
Xvocm 0 vocm vocm_source
Xpins vdd 0 range step1 step0 code_pins code={code}
Vpd pd_in 0 0
Xpd pd pd_in vdd 0 sg13g2_buf_1
Vinp ep 0 {0.3 + vin_dc/2}
Vinn en 0 {0.3 - vin_dc/2}
Rsp ep inp 50
Rsn en inn 50
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
Xdut vdd 0 inp inn outp outn vocm ibias range step1 step0 pd frivga

.control
tran 0.2n 2.2u
write startup.raw v(outp) v(outn)
.endc
.end
