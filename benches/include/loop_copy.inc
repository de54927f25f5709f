* one copy of the amplifier, wired as the top level but with the loop opened at a named point
.include fixture.inc

.subckt loop_copy_dm vdd vdd_ref vss ep en outp outn fp fn rp rn
Xbias_source vdd vdd_ref vss ibias bias_source
Xvocm vss vocm vocm_source
Xpins vdd vss range step1 step0 code_pins code={code}
Vpd pd_in vss 0
Xpd pd pd_in vdd vss sg13g2_buf_1
Rsp ep inp 50
Rsn en inn 50
Cloadp outp vss 0.5p
Cloadn outn vss 0.5p
Xctrl range step1 step0 pd tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap0_n tap1_n tap2_n tap3_n tap4_n tap5_n tap6_n
+ cc_high cc_high_n cc_low cc_low_n power_down power_down_n vdd vss frivga_ctrl
Xbias vdd vss ibias power_down power_down_n vbp vcmfb frivga_bias
Xcore vdd vss fp fn outp outn vocm vbp power_down power_down_n cc_high cc_low vcmfb vcmfb sense sense frivga_core
Xladp vdd vss inp outn rp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap0_n tap1_n tap2_n tap3_n tap4_n tap5_n tap6_n
+ cc_high cc_low frivga_ladder
Xladn vdd vss inn outp rn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap0_n tap1_n tap2_n tap3_n tap4_n tap5_n tap6_n
+ cc_high cc_low frivga_ladder
.ends loop_copy_dm

* two breaks of the common-mode loop: sense_forward and sense_return at the error amplifier's input,
* load_forward and load_return between its output and the load gates; a bench joins the one it keeps
.subckt loop_copy_cm vdd vdd_ref vss ep en outp outn sense_forward sense_return load_forward load_return
Xbias_source vdd vdd_ref vss ibias bias_source
Xvocm vss vocm vocm_source
Xpins vdd vss range step1 step0 code_pins code={code}
Vpd pd_in vss 0
Xpd pd pd_in vdd vss sg13g2_buf_1
Rsp ep inp 50
Rsn en inn 50
Cloadp outp vss 0.5p
Cloadn outn vss 0.5p
Xctrl range step1 step0 pd tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap0_n tap1_n tap2_n tap3_n tap4_n tap5_n tap6_n
+ cc_high cc_high_n cc_low cc_low_n power_down power_down_n vdd vss frivga_ctrl
Xbias vdd vss ibias power_down power_down_n vbp load_return frivga_bias
Xcore vdd vss sum_p sum_n outp outn vocm vbp power_down power_down_n cc_high cc_low load_return load_forward sense_return sense_forward frivga_core
Xladp vdd vss inp outn sum_p tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap0_n tap1_n tap2_n tap3_n tap4_n tap5_n tap6_n
+ cc_high cc_low frivga_ladder
Xladn vdd vss inn outp sum_n tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap0_n tap1_n tap2_n tap3_n tap4_n tap5_n tap6_n
+ cc_high cc_low frivga_ladder
.ends loop_copy_cm
