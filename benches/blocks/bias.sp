frivga_bias block bench

.param vdd=1.2
.param trelease=100n tassert=1u
.csparam trelease=trelease tassert=tassert

* ibias from a pmos mirror on vdd
Vref vref 0 {vdd}
Iref rdiode 0 10u
XPR rdiode rdiode vref vref sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Vsrc vsrc 0 {vdd}
XPS ibias rdiode vsrc vsrc sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* power-down drivers
* pd starts high, so the transient's operating point is the off state, and is asserted again after the
* release. the dc value of 0 is the released state, which the op analysis alone reads
Vlogic vlogic 0 {vdd}
Vpd pd_in 0 dc 0 pwl(0 {vdd} {trelease} {vdd} {trelease+0.2n} 0 {tassert} 0 {tassert+0.2n} {vdd})
Xdrv1 pd_n pd_in vlogic 0 sg13g2_inv_1
Xdrv2 pd pd_n vlogic 0 sg13g2_inv_1

Vdd vdd 0 {vdd}
Xbias vdd 0 ibias pd pd_n vbp vcmfb frivga_bias

* core load, 80 and 16 units with their drains at vdd - 0.35 V
XW1 vbp 0 cparasitic c=50f
Vcore vcore 0 {vdd}
XT1 tail1 vbp vcore vcore sg13_lv_pmos w=400u l=0.5u ng=80 as=77.5p ad=76p ps=441u pd=430.4u
XT2 tail2 vbp vcore vcore sg13_lv_pmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
Vtail1 tail1 0 {vdd-0.35}
Vtail2 tail2 0 {vdd-0.35}

* one second-stage load on vcmfb with the common-mode miller capacitors and power-down pull-up, output
* held at vocm, so the wake-up kick has its copy to stop on; its own supply keeps its current out of the
* block's
Vload vload 0 {vdd}
Vout out 0 0.45
XL out vcmfb vload vload sg13_lv_pmos w=153.6u l=0.3u ng=16 as=32.0p ad=29.2p ps=180u pd=160u
XCM vcmfb out cap_cmim w=34u l=34u
XPU vcmfb pd_n vload vload sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
* saturation margin of the mirrors and master, released. psp gives vds and vdss with the pmos signs
* turned, so vds - vdss is vsd - |vdsat| there. left out: the input switch and power-down pulls, and the
* core load, which stands in for the core
op
let sat_margin_mv = 1e3
let sat_listed = 0
let sat_read = 0
foreach device xbias.xn1 xbias.xnc2 xbias.xn2
  unlet margin
  let margin = (@n.{$device}.nsg13_lv_nmos[vds] - @n.{$device}.nsg13_lv_nmos[vdss])*1e3
  let sat_listed = sat_listed + 1
  let sat_read = sat_read + length(margin)
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set sat_device = $device
  end
end
foreach device xbias.xp1
  unlet margin
  let margin = (@n.{$device}.nsg13_lv_pmos[vds] - @n.{$device}.nsg13_lv_pmos[vdss])*1e3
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
  echo least saturation margin in $sat_device
  print sat_margin_mv
end

save v(vdd) v(vbp) v(pd) v(pd_n) v(ibias) i(vdd) i(vsrc) i(vtail1) i(vtail2)
tran 20p 2u

let unit = (i(vtail1) + i(vtail2))/96
let ibias_in = -i(vsrc)
let supply = -i(vdd) + ibias_in
let half = v(vdd)[0]/2
let final_from = tassert - 100n
let off_from = tassert + 800n
let off_to = tassert + 1u

* release and final values
meas tran trel when v(pd_n)=$&half rise=1
meas tran unit_final avg unit from=$&final_from to=$&tassert
meas tran supply_final avg supply from=$&final_from to=$&tassert
meas tran ibias_final avg ibias_in from=$&final_from to=$&tassert

* settling of one core unit
let error = abs(unit/unit_final - 1)
meas tran tsettle when error=0.02 cross=last from=$&trel to=$&final_from

* power-down, 800 ns after the second assertion
meas tran off_final avg supply from=$&off_from to=$&off_to

let unit_ua = unit_final*1e6
let supply_ua = supply_final*1e6
let ibias_ua = ibias_final*1e6
let settle_ns = (tsettle - trel)*1e9
let pd_ua = off_final*1e6
print unit_ua supply_ua ibias_ua settle_ns pd_ua
.endc

.end
