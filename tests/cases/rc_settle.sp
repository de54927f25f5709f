rc step into outp and outn, 10 ns time constant
vp inp 0 pwl(0 0 20n 0 20.001n 0.55)
vn inn 0 pwl(0 0 20n 0 20.001n 0.35)
rp inp outp 1k
cp outp 0 10p
rn inn outn 1k
cn outn 0 10p
.control
set num_threads=1
tran 0.05n 300n 0 0.05n
write rc_settle.raw v(outp) v(outn)
.endc
.end
