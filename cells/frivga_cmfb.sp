* frivga_cmfb: output common-mode loop on the second-stage loads
.subckt frivga_cmfb vdd vss outp outn vocm vbp vcmfb pd pd_n

* sense and divide by 0.6 to about 0.27 V, from 20 kohm units so the ratio is exact
XRS1 outp s1 vss rppd w=2u l=154.5u b=0
XRS2 s1 s2 vss rppd w=2u l=154.5u b=0
XRS3 s2 s3 vss rppd w=2u l=154.5u b=0
XRS4 s3 sense vss rppd w=2u l=154.5u b=0
XRS5 outn s5 vss rppd w=2u l=154.5u b=0
XRS6 s5 s6 vss rppd w=2u l=154.5u b=0
XRS7 s6 s7 vss rppd w=2u l=154.5u b=0
XRS8 s7 sense vss rppd w=2u l=154.5u b=0
XRS9 sense s9 vss rppd w=2u l=154.5u b=0
XRS10 s9 s10 vss rppd w=2u l=154.5u b=0
XRS11 s10 vss vss rppd w=2u l=154.5u b=0

* bypass, 1.5 times the pair's gate and the bottom capacitor, so the divider holds 0.6 at high frequency
XCS1 outp sense cap_cmim w=8u l=8u
XCS2 outn sense cap_cmim w=8u l=8u
XCS3 sense vss cap_cmim w=3u l=3u

* reference network, a copy of the sense network, so the pair's turn-on kicks both inputs alike
XRR1 vocm r1 vss rppd w=2u l=154.5u b=0
XRR2 r1 r2 vss rppd w=2u l=154.5u b=0
XRR3 r2 r3 vss rppd w=2u l=154.5u b=0
XRR4 r3 ref vss rppd w=2u l=154.5u b=0
XRR5 vocm r5 vss rppd w=2u l=154.5u b=0
XRR6 r5 r6 vss rppd w=2u l=154.5u b=0
XRR7 r6 r7 vss rppd w=2u l=154.5u b=0
XRR8 r7 ref vss rppd w=2u l=154.5u b=0
XRR9 ref r9 vss rppd w=2u l=154.5u b=0
XRR10 r9 r10 vss rppd w=2u l=154.5u b=0
XRR11 r10 vss vss rppd w=2u l=154.5u b=0
XCR1 vocm ref cap_cmim w=8u l=8u
XCR2 vocm ref cap_cmim w=8u l=8u
XCR3 ref vss cap_cmim w=3u l=3u

* error amplifier, two tails of 8 bias units with 2.5 kohm between the sources, which sets gm
* with no dc drop across it, so the full 80 uA can slew vcmfb at wake-up
XMTS cs vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
XMTR cr vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
XRD cs cr vss rppd w=2u l=19.1u b=0
XM1 ds sense cs cs sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XM2 dr ref cr cr sg13_lv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u

* sense side: nmos mirror sinks from vcmfb; l=1u for a high output resistance
XM3 ds ds vss vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
XM4 vcmfb ds vss vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u

* reference side: folded through a pmos mirror to source into vcmfb. The pmos runs at the
* loads' current density, so pg and vcmfb sit at one voltage and the nmos mirrors add no offset
XM5 dr dr vss vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
XM6 pg dr vss vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
XM7 pg pg vdd vdd sg13_lv_pmos w=8.5u l=0.3u ng=1 as=2.89p ad=2.89p ps=17.7u pd=17.7u
XM8 vcmfb pg vdd vdd sg13_lv_pmos w=8.5u l=0.3u ng=1 as=2.89p ad=2.89p ps=17.7u pd=17.7u

* miller compensation across the loads; differential currents cancel at vcmfb
XCM1 vcmfb outp cap_cmim w=17u l=17u
XCM2 vcmfb outn cap_cmim w=17u l=17u

* power-down: loads and mirrors off
XMP1 vcmfb pd_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 pg pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3 ds pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4 dr pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends frivga_cmfb
