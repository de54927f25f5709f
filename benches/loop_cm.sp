frivga common-mode loop gain, voltage and current injection at the error amplifier's input
.param code=7
.include include/loop_copy.inc

Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vinp ep 0 0.3
Vinn en 0 0.3

* broken between the sense network and the pair gate, so the local loops of the common-mode miller
* capacitors around the loads stay closed
Xvolt vdd vdd_ref 0 ep en voutp voutn vf vr vload_v vload_v loop_copy_cm
Vinj vf vr dc 0 ac 1

* current injection
Xcurr vdd vdd_ref 0 ep en ioutp ioutn ifwd iret vload_i vload_i loop_copy_cm
Vf ix ifwd 0
Vr iret ix 0
Iinj 0 ix dc 0 ac 1

.control
* analysis
let tv = -v(vr)/v(vf)
let ti = -i(vr)/i(vf)
.endc
.end
