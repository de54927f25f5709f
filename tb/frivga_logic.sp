frivga control logic around the model
.include stimulus.inc
.include model.inc

Vdd vdd 0 1.2
Vocm vocm_source 0 0.45
Rocm vocm_source vocm 1k

* code pins into the logic
Apins [range_in step1_in step0_in pd_in] [range step1 step0 pd] pins
.model pins adc_bridge in_low=0.4 in_high=0.8 rise_delay=100p fall_delay=100p

* rtl in icarus
Actrl [range step1 step0 pd] [ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap0_n tap1_n tap2_n tap3_n tap4_n
+ tap5_n tap6_n cc_high cc_high_n cc_low cc_low_n power_down power_down_n ] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["frivga_ctrl_cosim.vvp"] delay=100p

* an unknown select lands at mid-rail, which the model reads as half on
Aselects [ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap0_n tap1_n tap2_n tap3_n tap4_n tap5_n tap6_n
+ cc_high cc_low power_down ]
+ [ a_tap0 a_tap1 a_tap2 a_tap3 a_tap4 a_tap5 a_tap6 a_tap0_n a_tap1_n a_tap2_n a_tap3_n a_tap4_n
+ a_tap5_n a_tap6_n a_cc_high a_cc_low a_power_down ] selects
.model selects dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p

* amplifier from 50 ohm a side into 0.5 pF a side
Rsp ep inp 50
Rsn en inn 50
Nvga vdd 0 inp inn outp outn vocm a_tap0 a_tap1 a_tap2 a_tap3 a_tap4 a_tap5 a_tap6 a_tap0_n a_tap1_n
+ a_tap2_n a_tap3_n a_tap4_n a_tap5_n a_tap6_n a_cc_high a_cc_low a_power_down frivga_model
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p

.control
pre_osdi frivga.osdi
set num_threads=1
run
write frivga_logic.raw v(ep) v(en) v(outp) v(outn) v(a_tap0) v(a_tap1) v(a_tap2) v(a_tap3) v(a_tap4) v(a_tap5) v(a_tap6) v(a_tap0_n) v(a_tap1_n) v(a_tap2_n) v(a_tap3_n) v(a_tap4_n) v(a_tap5_n) v(a_tap6_n) v(a_cc_high) v(a_cc_low) v(a_power_down)
.endc
.end
