* frivga: closed-loop variable-gain amplifier, 0 to 18 dB in 3 dB steps
.subckt frivga vdd vss inp inn outp outn vocm ibias range step1 step0 pd
Xctrl range step1 step0 pd tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap0_n tap1_n tap2_n tap3_n tap4_n tap5_n tap6_n
+ cc_high cc_high_n cc_low cc_low_n power_down power_down_n vdd vss frivga_ctrl
Xbias vdd vss ibias power_down power_down_n vbp vcmfb frivga_bias
Xcore vdd vss sum_p sum_n outp outn vocm vbp power_down power_down_n cc_high cc_low vcmfb vcmfb sense sense frivga_core

* inp drives the ladder closed from outn, so the gain is non-inverting from input to output difference
Xladp vdd vss inp outn sum_p tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap0_n tap1_n tap2_n tap3_n tap4_n tap5_n tap6_n
+ cc_high cc_low frivga_ladder
Xladn vdd vss inn outp sum_n tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap0_n tap1_n tap2_n tap3_n tap4_n tap5_n tap6_n
+ cc_high cc_low frivga_ladder
.ends frivga
