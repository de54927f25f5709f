frivga differential loop gain, voltage and current injection at the pair gates
.param code=7
.param vout_dc=0
.param gain_lin={pwr(10, (3*code - 3*(code >= 4))/20)}
.include include/loop_copy.inc

Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vinp ep 0 {0.3 + vout_dc/gain_lin/2}
Vinn en 0 {0.3 - vout_dc/gain_lin/2}

* voltage injection
Xvolt vdd vdd_ref 0 ep en voutp voutn vfp vfn vrp vrn loop_copy_dm
Vinjp vfp vrp dc 0 ac 0.5
Vinjn vfn vrn dc 0 ac -0.5

* current injection
Xcurr vdd vdd_ref 0 ep en ioutp ioutn ifp ifn irp irn loop_copy_dm
Vfp ixp ifp 0
Vrp irp ixp 0
Iinjp 0 ixp dc 0 ac 0.5
Vfn ixn ifn 0
Vrn irn ixn 0
Iinjn 0 ixn dc 0 ac -0.5

.control
* analysis
let tv = -(v(vrp) - v(vrn))/(v(vfp) - v(vfn))
let ti = -(i(vrp) - i(vrn))/(i(vfp) - i(vfn))
.endc
.end
