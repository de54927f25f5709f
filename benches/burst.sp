frivga release after a power-down gap from operation with the opposite output
.param code=7
.param gap=0.2u
.param gain_lin={pwr(10, (3*code - 3*(code >= 4))/20)}
.param vin_dc={0.2/gain_lin}
.param assert=200n
* The record after the release grows by a nineteenth of the time before it, so the final read over the
* last 5% starts 380 ns after the release at every gap, later than the wakeup bench's 375 ns.
.csparam stop={(assert + gap) * 20/19 + 400n}
.include include/amplifier.inc

* in operation at -200 mV from the operating point, powered down at 200 ns for the gap
Vpd pd_in 0 pulse(0 {vdd} {assert} 0.1n 0.1n {gap} 1)

* input reversed at the assertion with a 1 ns edge
Vinp ep 0 pwl(0 {0.3 - vin_dc/2} {assert} {0.3 - vin_dc/2} {assert + 1n} {0.3 + vin_dc/2})
Vinn en 0 pwl(0 {0.3 + vin_dc/2} {assert} {0.3 + vin_dc/2} {assert + 1n} {0.3 - vin_dc/2})

.control
tran 0.1n $&stop
write burst.raw v(outp) v(outn) v(pd)
.endc
.end
