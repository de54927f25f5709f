* frivga_ota2: nmos common-source stage with range-switched miller capacitors
.subckt frivga_ota2 vdd vss o1p o1n outp outn vcmfb cc_high cc_low

* drivers, 3 times the first-stage loads, so 600 uA a side; the current sets p2 above the h0 crossover
XM5 outp o1p vss vss sg13_lv_nmos w=72u l=0.5u ng=12 as=15.5p ad=13.7p ps=89.2u pd=76.6u
XM6 outn o1n vss vss sg13_lv_nmos w=72u l=0.5u ng=12 as=15.5p ad=13.7p ps=89.2u pd=76.6u

* loads under the common-mode loop, which can turn them fully off; l=0.3u keeps vcmfb light
XM7 outp vcmfb vdd vdd sg13_lv_pmos w=128u l=0.3u ng=16 as=26.7p ad=24.3p ps=151u pd=134u
XM8 outn vcmfb vdd vdd sg13_lv_pmos w=128u l=0.3u ng=16 as=26.7p ad=24.3p ps=151u pd=134u

* range h: 0.85 pF; 0.9 kohm of rppd and switch puts the zero near p2
XRZHP o1p zhp vss rppd w=2u l=6u b=0
XCHP zhp chp cap_cmim w=23.8u l=23.8u
XSHP chp cc_high outp vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
XRZHN o1n zhn vss rppd w=2u l=6u b=0
XCHN zhn chn cap_cmim w=23.8u l=23.8u
XSHN chn cc_high outn vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u

* range l: 1.6 pF, half the common-mode load of a larger one, and still 85 deg at l0
XRZLP o1p zlp vss rppd w=2u l=6u b=0
XCLP zlp clp cap_cmim w=32.7u l=32.7u
XSLP clp cc_low outp vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
XRZLN o1n zln vss rppd w=2u l=6u b=0
XCLN zln cln cap_cmim w=32.7u l=32.7u
XSLN cln cc_low outn vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
.ends frivga_ota2
