frivga_bias block bench

.param vdd=1.2
.param trelease=100n tassert=1u
.csparam trelease=trelease tassert=tassert supply=vdd
.include ../../cells/frivga_cmfb.sp
.include ../../cells/frivga_ota2.sp

* ibias from a pmos mirror on vdd
Vref vref 0 {vdd}
Iref rdiode 0 10u
XPR rdiode rdiode vref vref sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Vsrc vsrc 0 {vdd}
XPS ibias rdiode vsrc vsrc sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* power-down drivers
* pd is asserted from the start and again after the release. the dc value of 0 is the released state,
* which the op analysis alone reads; the transient's operating point is moved to pd high below
Vlogic vlogic 0 {vdd}
Vpd pd_in 0 dc 0 pwl(0 {vdd} {trelease} {vdd} {trelease+0.2n} 0 {tassert} 0 {tassert+0.2n} {vdd})
Xdrv1 pd_n pd_in vlogic 0 sg13g2_inv_1
Xdrv2 pd pd_n vlogic 0 sg13g2_inv_1

Vdd vdd 0 {vdd}
Xbias vdd 0 ibias pd pd_n vbp vcmfb frivga_bias

* core load, 80 units with their drains at vdd - 0.35 V
XW1 vbp 0 cparasitic c=50f
Vcore vcore 0 {vdd}
XT1 tail1 vbp vcore vcore sg13_lv_pmos w=400u l=0.5u ng=80 as=77.5p ad=76p ps=441u pd=430.4u
Vtail1 tail1 0 {vdd-0.35}

* common-mode network on vcmfb: the error amplifier on vbp and the second stage with its drivers off.
* each output is held at the power-down level of 0.30 V through 208 ohm, so the common-mode loop closes
* and lifts it to vocm with the drivers' 720 uA. the network has its own supply
Vnet vnet 0 {vdd}
Vlow low 0 0.3
Rlowp outp low 208
Rlown outn low 208
Vvocm vocm_in 0 0.45
Rvocm vocm_in vocm 1k
Vo1 o1 0 0
Vcc cc 0 0
Xcmfb vnet 0 outp outn vocm vbp vcmfb pd pd_n sense sense frivga_cmfb
Xota2 vnet 0 o1 o1 outp outn vcmfb cc cc pd frivga_ota2

.control
* saturation margin of the mirrors, the master and the kick's replica leg, released. psp gives vds and
* vdss with the pmos signs turned, so vds - vdss is vsd - |vdsat| there. left out: the input switch and
* power-down pulls, the kick's switch and copy, which its sink holds in triode in operation, its replica
* and follower, which are off there, and the core load, which stands in for the core
op
let sat_margin_mv = 1e3
let sat_listed = 0
let sat_read = 0
foreach device xbias.xn1 xbias.xnc2 xbias.xn2 xbias.xmt
  unlet margin
  let margin = (@n.{$device}.nsg13_lv_nmos[vds] - @n.{$device}.nsg13_lv_nmos[vdss])*1e3
  let sat_listed = sat_listed + 1
  let sat_read = sat_read + length(margin)
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set sat_device = $device
  end
end
foreach device xbias.xp1 xbias.xmg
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

* the transient's operating point takes a source's dc value when one is given, so pd is set high there
alter vpd dc = $&supply

save v(vdd) v(pd) v(pd_n) i(vdd) i(vsrc) i(vtail1) v(xbias.k)
save @n.xbias.xmk.nsg13_lv_pmos[ids] @n.xota2.xm7.nsg13_lv_pmos[ids]
tran 20p 2u

let unit = i(vtail1)/80
let ibias_in = -i(vsrc)
let supply = -i(vdd) + ibias_in
let half = v(vdd)[0]/2
let final_from = tassert - 100n
let off_from = tassert + 800n
let off_to = tassert + 1u

* a failed meas keeps its old value, so each starts from one that no run gives
set measured = ( trel unit_final supply_final ibias_final tsettle off_final )
foreach name $measured
  let $name = -1e30
end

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

let failures = 0
foreach name $measured
  if $name = -1e30
    echo error: no value from meas $name
    let failures = failures + 1
  end
end
if failures = 0
  let unit_ua = unit_final*1e6
  let supply_ua = supply_final*1e6
  let ibias_ua = ibias_final*1e6
  let settle_ns = (tsettle - trel)*1e9
  let pd_ua = off_final*1e6
  print unit_ua supply_ua ibias_ua settle_ns pd_ua
end

* kick end, where the kick device's current last falls below 2% of its peak before pd is asserted again
let kick = abs(@n.xbias.xmk.nsg13_lv_pmos[ids])
let load = abs(@n.xota2.xm7.nsg13_lv_pmos[ids])
let k_node = v(xbias.k)
set kick_measured = ( kick_peak kick_off load_end k_low )
foreach name $kick_measured
  let $name = -1e30
end
meas tran kick_peak max kick from=$&trel to=$&tassert
let kick_stop = kick_peak/50
meas tran kick_off when kick=$&kick_stop fall=last from=$&trel to=$&tassert
meas tran load_end find load at=$&kick_off
meas tran k_low min k_node from=$&trel to=$&tassert
let kick_failures = 0
foreach name trel $kick_measured
  if $name = -1e30
    echo error: no value from meas $name
    let kick_failures = kick_failures + 1
  end
end
if kick_failures = 0
  let kick_end_ua = load_end*1e6
  let kick_ns = (kick_off - trel)*1e9
  let k_min_mv = k_low*1e3
  print kick_end_ua kick_ns k_min_mv
end
.endc

.end
