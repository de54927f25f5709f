frivga start from the rail with pd low
.param code=0
.param gain_lin={pwr(10, (3*code - 3*(code >= 4))/20)}
.param vin_dc={0.2/gain_lin}
.include include/amplifier.inc

* the operating point holds both outputs at vdd and lets go of them at t=0
.ic v(outp)={vdd} v(outn)={vdd}
Vpd pd_in 0 0
Vinp ep 0 {0.3 + vin_dc/2}
Vinn en 0 {0.3 - vin_dc/2}

.control
tran 0.2n 1.5u
write rail.raw v(outp) v(outn) v(xdut.sum_p) v(xdut.sum_n)
.endc
.end
