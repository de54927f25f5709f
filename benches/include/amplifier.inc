* amplifier under test with its fixture: 100 ohm differential source, 0.5 pF a side
.include ../../cells/frivga.sp
.include ../../cells/frivga_core.sp
.include ../../cells/frivga_bias.sp
.include ../../cells/frivga_ladder.sp
.include ../../cells/frivga_ctrl.sp
.include fixture.inc

Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Xbias_source vdd vdd_ref 0 ibias bias_source
Xvocm 0 vocm vocm_source
Xpins vdd 0 range step1 step0 code_pins code={code}
Xpd pd pd_in vdd 0 sg13g2_buf_1
Rsp ep inp 50
Rsn en inn 50
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
Xdut vdd 0 inp inn outp outn vocm ibias range step1 step0 pd frivga
