* frivga_core: the amplifier core that is drawn, two stages and the common-mode loop
* vcmfb (the error amplifier's output) and vload (the second-stage load gates) are joined one level up,
* and so are sense (the sense network) and sense_gate (the error amplifier's input), so the common-mode
* loop can be opened at either place
.subckt frivga_core vdd vss sum_p sum_n outp outn vocm vbp pd pd_n cc_high cc_low vcmfb vload sense sense_gate
Xota1 vdd vss sum_p sum_n o1p o1n vbp pd frivga_ota1
Xota2 vdd vss o1p o1n outp outn vload cc_high cc_low pd frivga_ota2
Xcmfb vdd vss outp outn vocm vbp vcmfb pd pd_n sense sense_gate frivga_cmfb
.ends frivga_core
