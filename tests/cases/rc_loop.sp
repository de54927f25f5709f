rc loop with vcvs gain, middlebrook injection in two copies
* ngspice -b -D crossing=F appends a check point at F, -D ascii writes text

* voltage injection
e1v av 0 0 fv 100
r1v av bv 1k
c1v bv 0 1n
e2v cv 0 bv 0 1
r2v cv ov 1k
c2v ov 0 10p
rfv ov rv 10k
vinj rv fv dc 0 ac 1
rgv fv 0 10k

* current injection
e1i ai 0 0 fi 100
r1i ai bi 1k
c1i bi 0 1n
e2i ci 0 bi 0 1
r2i ci oi 1k
c2i oi 0 10p
rfi oi ri 10k
vret ri xi dc 0
vfwd xi fi dc 0
iinj 0 xi dc 0 ac 1
rgi fi 0 10k

.control
set num_threads=1
if $?ascii
  set filetype=ascii
end
if $?crossing
  set appendwrite
  ac lin 1 $crossing $crossing
else
  ac dec 200 1k 10g
end
let tv = -v(rv)/v(fv)
let ti = -i(vret)/i(vfwd)
write rc_loop.raw tv ti
.endc
.end
