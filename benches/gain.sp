frivga gain at 1 MHz
.param code=7
.csparam nominal_db={3*code - 3*(code >= 4)}
.include include/amplifier.inc
Vpd pd_in 0 0
Vinp ep 0 dc 0.3 ac 0.5
Vinn en 0 dc 0.3 ac -0.5

.control
ac lin 3 0.99e6 1.01e6
let gain_db = db(v(outp) - v(outn))
meas ac gain_1mhz find gain_db at=1e6
let error_db = gain_1mhz - nominal_db
print error_db
.endc
.end
