frivga_ladder block bench: summing-node transfer from the input, from the output and from a current
.param vin_dc=0.3 vout_dc=0.45

* one ladder at one code, taps and lead switches driven at the rails
.subckt ladder_case vdd in out sum code=7
.param tap={code - (code >= 4)}
Vt0 t0 0 {tap == 0 ? vdd : 0}
Vt1 t1 0 {tap == 1 ? vdd : 0}
Vt2 t2 0 {tap == 2 ? vdd : 0}
Vt3 t3 0 {tap == 3 ? vdd : 0}
Vt4 t4 0 {tap == 4 ? vdd : 0}
Vt5 t5 0 {tap == 5 ? vdd : 0}
Vt6 t6 0 {tap == 6 ? vdd : 0}
Vn0 n0 0 {tap == 0 ? 0 : vdd}
Vn1 n1 0 {tap == 1 ? 0 : vdd}
Vn2 n2 0 {tap == 2 ? 0 : vdd}
Vn3 n3 0 {tap == 3 ? 0 : vdd}
Vn4 n4 0 {tap == 4 ? 0 : vdd}
Vn5 n5 0 {tap == 5 ? 0 : vdd}
Vn6 n6 0 {tap == 6 ? 0 : vdd}
Vhigh high 0 {code >= 4 ? vdd : 0}
Vlow low 0 {code >= 4 ? 0 : vdd}
Xlad vdd 0 in out sum t0 t1 t2 t3 t4 t5 t6 n0 n1 n2 n3 n4 n5 n6 high low frivga_ladder
.ends ladder_case

* three runs at each code: ac on the 50 ohm input source, ac on the output, ac current into the summing node
.subckt ladder_runs vdd code=7
Vi1 ei1 0 dc {vin_dc} ac 1
Ri1 ei1 in1 50
Vo1 out1 0 dc {vout_dc}
X1 vdd in1 out1 sum1 ladder_case code={code}
Vi2 ei2 0 dc {vin_dc}
Ri2 ei2 in2 50
Vo2 out2 0 dc {vout_dc} ac 1
X2 vdd in2 out2 sum2 ladder_case code={code}
Vi3 ei3 0 dc {vin_dc}
Ri3 ei3 in3 50
Vo3 out3 0 dc {vout_dc}
Is3 0 sum3 dc 0 ac 1
X3 vdd in3 out3 sum3 ladder_case code={code}
.ends ladder_runs

Vdd vdd 0 {vdd}
Xc0 vdd ladder_runs code=0
Xc1 vdd ladder_runs code=1
Xc2 vdd ladder_runs code=2
Xc3 vdd ladder_runs code=3
Xc4 vdd ladder_runs code=4
Xc5 vdd ladder_runs code=5
Xc6 vdd ladder_runs code=6
Xc7 vdd ladder_runs code=7

.control
ac dec 20 1e4 1e10
write ladder_ac.raw all
.endc
.end
