frivga whole transient: wake-up, the eight codes in turn, then a two-tone at 18 dB
.include include/fixture.inc
.include ../cells/frivga.sp
.include ../cells/frivga_core.sp
.include ../cells/frivga_ctrl.sp

Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Xbias_source vdd vdd_ref 0 ibias bias_source
Xvocm 0 vocm vocm_source

* released at 100 ns; code k runs from 0.3 + 1.2 k us
Vpd pd_in 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Vstep0 s0_in 0 pwl(0 0 1.5u 0 1.5001u {vdd} 2.7u {vdd} 2.7001u 0 3.9u 0 3.9001u {vdd} 5.1u {vdd} 5.1001u 0
+ 6.3u 0 6.3001u {vdd} 7.5u {vdd} 7.5001u 0 8.7u 0 8.7001u {vdd})
Vstep1 s1_in 0 pwl(0 0 2.7u 0 2.7001u {vdd} 5.1u {vdd} 5.1001u 0 7.5u 0 7.5001u {vdd})
Vrange r_in 0 pwl(0 0 5.1u 0 5.1001u {vdd})
Xpd pd pd_in vdd 0 sg13g2_buf_1
Xstep0 step0 s0_in vdd 0 sg13g2_buf_1
Xstep1 step1 s1_in vdd 0 sg13g2_buf_1
Xrange range r_in vdd 0 sg13g2_buf_1

* 25 mV peak differential at 2 MHz, then 9 and 11 MHz at 12.6 mV each from 9.9 us
Bsignal sig 0 V = time < 9.9u ? 0.025*sin(2*pi*2e6*time) : 0.0126*(sin(2*pi*9e6*time) + sin(2*pi*11e6*time))
Binp ep 0 V = 0.3 + v(sig)/2
Binn en 0 V = 0.3 - v(sig)/2
Rsp ep inp 50
Rsn en inn 50
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
Xdut vdd 0 inp inn outp outn vocm ibias range step1 step0 pd frivga

.control
tran 0.5n 11.4u
write sim.raw v(outp) v(outn) v(sig)
.endc
.end
