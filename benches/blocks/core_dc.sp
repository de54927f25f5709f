frivga_core transfer at its closed-loop operating point, a slow differential ramp on the pair gates
.param code=7
.param span=0.03
.include ../include/fixture.inc

Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Xbias_source vdd vdd_ref 0 ibias bias_source
Xvocm 0 vocm vocm_source
Xpins vdd 0 range step1 step0 code_pins code={code}
Vpd pd_in 0 0
Xpd pd pd_in vdd 0 sg13g2_buf_1
Vinp ep 0 0.3
Vinn en 0 0.3
Rsp ep inp 50
Rsn en inn 50
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
Xctrl range step1 step0 pd tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap0_n tap1_n tap2_n tap3_n tap4_n tap5_n tap6_n
+ cc_high cc_high_n cc_low cc_low_n power_down power_down_n vdd 0 frivga_ctrl
Xbias vdd 0 ibias power_down power_down_n vbp vcmfb frivga_bias
Xcore vdd 0 gate_p gate_n outp outn vocm vbp power_down power_down_n cc_high cc_low vcmfb vcmfb sense sense frivga_core
Xladp vdd 0 inp outn sum_p tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap0_n tap1_n tap2_n tap3_n tap4_n tap5_n tap6_n
+ cc_high cc_low frivga_ladder
Xladn vdd 0 inn outp sum_n tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap0_n tap1_n tap2_n tap3_n tap4_n tap5_n tap6_n
+ cc_high cc_low frivga_ladder

* loop closed for dc through the resistors, so the operating point is the closed-loop one; the ramp
* reaches the gates through the capacitors (0.1 s against a ramp of 8 us) and is slow against the
* dominant pole (about 60 ns). A 1e9 H break, as in core_ac.sp, stalls the first time step at ff_hot.
Rbreak_p sum_p gate_p 100k
Rbreak_n sum_n gate_n 100k
Cdrive_p gate_p drive_p 1u
Cdrive_n gate_n drive_n 1u
Vdrive_p drive_p 0 pwl(0 0 1u {-span/4} 9u {span/4})
Vdrive_n drive_n 0 pwl(0 0 1u {span/4} 9u {-span/4})

.control
tran 10n 9u 1u 10n
write core_dc.raw v(gate_p) v(gate_n) v(xcore.o1p) v(xcore.o1n) v(outp) v(outn) v(vocm) v(vdd)
.endc
.end
