frivga_core open loop at its closed-loop operating point, loaded by both ladders and 0.5 pF a side
.param code=7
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

* loop closed for dc through the inductors and opened above 1 Hz; the pair gates take the
* signal through the capacitors, so the operating point stays the closed-loop one
Lbreak_p sum_p gate_p 1e9
Lbreak_n sum_n gate_n 1e9
Cdrive_p gate_p drive_p 1
Cdrive_n gate_n drive_n 1
Vdrive_p drive_p 0 dc 0 ac 0.5
Vdrive_n drive_n 0 dc 0 ac -0.5

.control
op
ac dec 40 1e3 1e10
write core_ac.raw v(gate_p) v(gate_n) v(outp) v(outn) i(vdrive_p) i(vdrive_n)
.endc
.end
