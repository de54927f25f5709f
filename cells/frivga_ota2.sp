* frivga_ota2: nmos common-source stage with range-switched miller capacitors
.subckt frivga_ota2 vdd vss o1p o1n outp outn vcmfb cc_high cc_low pd

* drivers, 3.6 times the first-stage loads, so 720 uA a side; the current sets p2 above the h0 crossover
XM5 outp o1p vss vss sg13_lv_nmos w=86.4u l=0.5u ng=12 as=18.6p ad=16.4p ps=106u pd=91.0u
XM6 outn o1n vss vss sg13_lv_nmos w=86.4u l=0.5u ng=12 as=18.6p ad=16.4p ps=106u pd=91.0u

* loads under the common-mode loop, which can turn them fully off; l=0.3u keeps vcmfb light
XM7 outp vcmfb vdd vdd sg13_lv_pmos w=153.6u l=0.3u ng=16 as=32.0p ad=29.2p ps=180u pd=160u
XM8 outn vcmfb vdd vdd sg13_lv_pmos w=153.6u l=0.3u ng=16 as=32.0p ad=29.2p ps=180u pd=160u

* range h: 0.64 pF; 1.7 kohm of rppd and switch puts the zero just under p2, for margin at h0 and ff_hot
XRZHP o1p zhp vss rppd w=2u l=12.5u b=0
XCHP zhp chp cap_cmim w=20.6u l=20.6u
XSHP chp cc_high outp vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
XRZHN o1n zhn vss rppd w=2u l=12.5u b=0
XCHN zhn chn cap_cmim w=20.6u l=20.6u
XSHN chn cc_high outn vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u

* range l: 1.6 pF, half the common-mode load of a larger one
XRZLP o1p zlp vss rppd w=2u l=6u b=0
XCLP zlp clp cap_cmim w=32.7u l=32.7u
XSLP clp cc_low outp vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
XRZLN o1n zln vss rppd w=2u l=6u b=0
XCLN zln cln cap_cmim w=32.7u l=32.7u
XSLN cln cc_low outn vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u

* power-down ties each miller plate to its own output, so a release after a burst sees no stored
* offset and the select switch turns on between equal levels. to vss instead, the l codes dipped 20 mV
XPHP chp pd outp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPHN chn pd outn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPLP clp pd outp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPLN cln pd outn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends frivga_ota2
