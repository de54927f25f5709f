frivga common-mode loop gain, voltage and current injection at the load gates
.param code=7
.include include/loop_copy.inc

Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Vinp ep 0 0.3
Vinn en 0 0.3

* broken between the error amplifier's output and the load gates; the miller capacitors' local loops
* around the loads open with it, so this reads them and the common-mode loop together
Xvolt vdd vdd_ref 0 ep en voutp voutn sense_v sense_v vf vr loop_copy_cm
Vinj vf vr dc 0 ac 1

* current injection
Xcurr vdd vdd_ref 0 ep en ioutp ioutn sense_i sense_i ifwd iret loop_copy_cm
Vf ix ifwd 0
Vr iret ix 0
Iinj 0 ix dc 0 ac 1

.control
* analysis
let tv = -v(vr)/v(vf)
let ti = -i(vr)/i(vf)
.endc
.end
