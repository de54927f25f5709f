frivga supply current, active and powered down
.param code=7
.include include/amplifier.inc
Vpd pd_in 0 pwl(0 0 300n 0 300.1n {vdd})
Vinp ep 0 0.3
Vinn en 0 0.3

.control
tran 0.5n 1u
meas tran active_a avg i(vdd) from=200n to=300n
meas tran down_a avg i(vdd) from=900n to=1u
let active_mw = -active_a*v(vdd)[0]*1e3
let pd_ua = -down_a*1e6
print active_mw pd_ua
.endc
.end
