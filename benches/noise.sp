frivga input-referred noise at 10 MHz
.param code=7
.include include/amplifier.inc
Vpd pd_in 0 0
Vinn en 0 0.3
Vinp ep en dc 0 ac 1

.control
noise v(outp,outn) vinp lin 3 9.9e6 10.1e6
setplot noise1
let in_nv = inoise_spectrum[1]*1e9
print in_nv
.endc
.end
