frivga operating points read for the design review: tail headroom, cc switch resistance, summing node
.param code=0
.param gain_lin={pwr(10, (3*code - 3*(code >= 4))/20)}
.param vin_dc={0.2/gain_lin}
.include ../include/amplifier.inc
Vpd pd_in 0 0
Vinp ep 0 {0.3 + vin_dc/2}
Vinn en 0 {0.3 - vin_dc/2}

.control
op
let tail_vds = v(vdd) - v(xdut.xcore.xota1.cs)
let sum_v = v(xdut.sum_p)
let out_p = v(outp)
let out_n = v(outn)
let vocm_pin = v(vocm)
let sense_v = v(xdut.xcore.xcmfb.sense)
let tail_cm_vds_mv = (v(vdd) - v(xdut.xcore.xcmfb.cs))*1e3

* the switch of the selected range carries no dc current, so 1/gds is its resistance
let r_switch_high_p = 1/@n.xdut.xcore.xota2.xshp.nsg13_lv_nmos[gds]
let r_switch_high_n = 1/@n.xdut.xcore.xota2.xshn.nsg13_lv_nmos[gds]
let r_switch_low_p = 1/@n.xdut.xcore.xota2.xslp.nsg13_lv_nmos[gds]
let r_switch_low_n = 1/@n.xdut.xcore.xota2.xsln.nsg13_lv_nmos[gds]

* summing node: pair gate with its miller share, tap and lead switches, wire estimate
let gain1 = @n.xdut.xcore.xota1.xm1.nsg13_lv_pmos[gm]/(@n.xdut.xcore.xota1.xm1.nsg13_lv_pmos[gds] + @n.xdut.xcore.xota1.xm3.nsg13_lv_nmos[gds] + 25e-6)
let c_pair = @n.xdut.xcore.xota1.xm1.nsg13_lv_pmos[cgs] + @n.xdut.xcore.xota1.xm1.nsg13_lv_pmos[cgb] + @n.xdut.xcore.xota1.xm1.nsg13_lv_pmos[cgd]*(1 + gain1)
let c_switches = @n.xdut.xladp.xn0.nsg13_lv_nmos[css] + @n.xdut.xladp.xn1.nsg13_lv_nmos[css] + @n.xdut.xladp.xn2.nsg13_lv_nmos[css] + @n.xdut.xladp.xn3.nsg13_lv_nmos[css] + @n.xdut.xladp.xn4.nsg13_lv_nmos[css] + @n.xdut.xladp.xn5.nsg13_lv_nmos[css] + @n.xdut.xladp.xn6.nsg13_lv_nmos[css] + @n.xdut.xladp.xsfh.nsg13_lv_nmos[css] + @n.xdut.xladp.xsfl.nsg13_lv_nmos[css]
let c_sum_ff = (c_pair + c_switches + 20e-15)*1e15
let vcmfb_v = v(xdut.vcmfb)
let tail_vds_mv = tail_vds*1e3
print vcmfb_v tail_vds_mv sum_v out_p out_n vocm_pin sense_v tail_cm_vds_mv r_switch_high_p r_switch_high_n r_switch_low_p r_switch_low_n gain1 c_sum_ff

* saturation margin, least over the bias and signal paths. psp gives vds and vdss with the pmos
* signs turned, so vds - vdss is vsd - |vdsat| there.
* left out: power-down pulls and the bias input switch, cc switches, ladders with their tap and cf
* switches, control logic
let sat_margin_mv = 1e3
let sat_listed = 0
let sat_read = 0
foreach device xbias.xn1 xbias.xnc2 xbias.xn2 xcore.xota1.xm3 xcore.xota1.xm4 xcore.xota2.xm5 xcore.xota2.xm6 xcore.xcmfb.xm3 xcore.xcmfb.xm4 xcore.xcmfb.xm5 xcore.xcmfb.xm6 xcore.xcmfb.xmc xcore.xcmfb.xmc6
  unlet margin
  let margin = (@n.xdut.{$device}.nsg13_lv_nmos[vds] - @n.xdut.{$device}.nsg13_lv_nmos[vdss])*1e3
  let sat_listed = sat_listed + 1
  let sat_read = sat_read + length(margin)
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set sat_device = $device
  end
end
foreach device xbias.xp1 xcore.xota1.xmt xcore.xota1.xm1 xcore.xota1.xm2 xcore.xota2.xm7 xcore.xota2.xm8 xcore.xcmfb.xmts xcore.xcmfb.xmtr xcore.xcmfb.xm1 xcore.xcmfb.xm2 xcore.xcmfb.xm7 xcore.xcmfb.xm8
  unlet margin
  let margin = (@n.xdut.{$device}.nsg13_lv_pmos[vds] - @n.xdut.{$device}.nsg13_lv_pmos[vdss])*1e3
  let sat_listed = sat_listed + 1
  let sat_read = sat_read + length(margin)
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set sat_device = $device
  end
end

* a renamed or removed device must void the run rather than leave the least margin unseen
if sat_read < sat_listed
  echo error: saturation margin read from $&sat_read of $&sat_listed devices
else
  echo least saturation margin in xdut.$sat_device
  print sat_margin_mv
end
.endc
.end
