frivga wake-up from power-down
.param code=7
.param gain_lin={pwr(10, (3*code - 3*(code >= 4))/20)}
.param vin_dc={0.2/gain_lin}
.include include/amplifier.inc

* powered down from the operating point, released at 100 ns
Vpd pd_in 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Vinp ep 0 {0.3 + vin_dc/2}
Vinn en 0 {0.3 - vin_dc/2}

.control
tran 0.1n 500n
write wakeup.raw v(outp) v(outn) v(pd)
.endc
.end
