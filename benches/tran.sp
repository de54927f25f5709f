frivga 1 MHz tone at 400 mVppd output after power-down release
.param code=7
.param gain_lin={pwr(10, (3*code - 3*(code >= 4))/20)}
.param vin_peak={0.2/gain_lin}
.include include/amplifier.inc
Vpd pd_in 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Vinp ep 0 sin(0.3 {vin_peak/2} 1meg)
Vinn en 0 sin(0.3 {-vin_peak/2} 1meg)

.control
tran 0.5n 2.6u
write tran.raw v(outp) v(outn)
.endc
.end
