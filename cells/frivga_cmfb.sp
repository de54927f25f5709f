* frivga_cmfb: output common-mode loop on the second-stage loads
.subckt frivga_cmfb vdd vss outp outn vocm vbp vcmfb pd pd_n

* sense, 40 kohm a side, the same bar as the first-stage midpoint resistors
XRS1 outp sense vss rppd w=2u l=309.3u b=0
XRS2 outn sense vss rppd w=2u l=309.3u b=0

* bypass, so the pair's gate does not slow the sense pole
XCS1 outp sense cap_cmim w=16u l=16u
XCS2 outn sense cap_cmim w=16u l=16u

* error amplifier, two tails of 8 bias units with 2 kohm between the sources. vocm goes straight
* to a gate, so the pin carries no dc current and the source's own resistance adds no offset.
* the pair is short and wide, for 64 um2 a side and a low vsg that leaves the tails in saturation
* at 1.08 V; the 2 kohm takes back its higher gm, which keeps the common-mode loop's margin
XMTS cs vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
XMTR cr vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
XRD cs cr vss rppd w=2u l=15.5u b=0
XM1 ds sense cs cs sg13_lv_pmos w=128u l=0.5u ng=8 as=30.4p ad=24.4p ps=171.6u pd=134u
XM2 dr vocm cr cr sg13_lv_pmos w=128u l=0.5u ng=8 as=30.4p ad=24.4p ps=171.6u pd=134u

* sense side: nmos mirror sinks from vcmfb; 64 um2 each for a small current offset
XM3 ds ds vss vss sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XM4 vcmfb ds vss vss sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u

* reference side: folded through a pmos mirror to source into vcmfb
XM5 dr dr vss vss sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XM6 pg dr vss vss sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XM7 pg pg vdd vdd sg13_lv_pmos w=16u l=0.6u ng=2 as=4.24p ad=3.04p ps=25.1u pd=16.8u
XM8 vcmfb pg vdd vdd sg13_lv_pmos w=16u l=0.6u ng=2 as=4.24p ad=3.04p ps=25.1u pd=16.8u

* miller compensation across the loads; differential currents cancel at vcmfb
XCM1 vcmfb outp cap_cmim w=24u l=24u
XCM2 vcmfb outn cap_cmim w=24u l=24u

* power-down: loads and mirrors off
XMP1 vcmfb pd_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 pg pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3 ds pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4 dr pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends frivga_cmfb
