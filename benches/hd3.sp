frivga third harmonic at 400 mVppd output, 10 MHz
.param code=7
.param gain_lin={pwr(10, (3*code - 3*(code >= 4))/20)}
.param vin_peak={0.2/gain_lin}
.include include/amplifier.inc
Vpd pd_in 0 0
Vinp ep 0 sin(0.3 {vin_peak/2} 10meg)
Vinn en 0 sin(0.3 {-vin_peak/2} 10meg)

.control
tran 0.05n 1.1u
write hd3.raw v(outp) v(outn)
.endc
.end
