frivga closed-loop bandwidth
.param code=7
.include include/amplifier.inc
Vpd pd_in 0 0
Vinp ep 0 dc 0.3 ac 0.5
Vinn en 0 dc 0.3 ac -0.5

.control
ac dec 100 1e5 1e10
let gain_db = db(v(outp) - v(outn))
meas ac gain_1mhz find gain_db at=1e6
let target = gain_1mhz - 3
meas ac bw_hz when gain_db=$&target fall=last
meas ac peak_db max gain_db
let bw_mhz = bw_hz/1e6
let peaking_db = peak_db - gain_1mhz
print bw_mhz peaking_db
write ac.raw v(outp) v(outn)
.endc
.end
