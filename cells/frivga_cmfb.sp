* frivga_cmfb: output common-mode loop on the second-stage loads
.subckt frivga_cmfb vdd vss outp outn vocm vbp vcmfb pd pd_n sense sense_gate

* sense, 40 kohm a side, the same bar as the first-stage midpoint resistors
XRS1 outp sense vss rppd w=2u l=309.3u b=0
XRS2 outn sense vss rppd w=2u l=309.3u b=0

* bypass, so the pair's gate does not slow the sense pole. the tail node rises at release and couples
* into sense through the pair's gate, which the bypass holds for 20 kohm times its own capacitance.
* 13.5 um a side: 11.3 um left a slow tail at the l codes after the drivers' dip, and 16 um with the
* earlier 32u/2u cascode took l3 to 73 ns at ss_cold on the schematic
XCS1 outp sense cap_cmim w=13.5u l=13.5u
XCS2 outn sense cap_cmim w=13.5u l=13.5u

* error amplifier, two tails of 8 bias units with 2 kohm between the sources. vocm goes straight
* to a gate, so the pin carries no dc current and the source's own resistance adds no offset.
* the pair is short and wide, for 64 um2 a side and a low vsg that leaves the tails in saturation
* at 1.08 V; the 2 kohm takes back its higher gm, which keeps the common-mode loop's margin
XMTS cs vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
XMTR cr vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
XRD cs cr vss rppd w=2u l=15.5u b=0
* keep-alive of the tails in power-down, so the sources rest at about 0.62 V at ss_cold instead of
* 0.33 V. the tail node couples into sense through the pair's gate as it rises at release, and that
* kick (0.19 V at 25 ns at ss_cold and h3 without it) decays through the sense resistors and sets
* the wake-up time. gate on pd_n, so it is off in operation; 0.4 uA each at ff_hot in power-down.
* 36 um is the longest that keeps the channel's middle within 20 um of a well tie
XKS cs pd_n vdd vdd sg13_lv_pmos w=0.3u l=36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKR cr pd_n vdd vdd sg13_lv_pmos w=0.3u l=36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM1 dt sense_gate cs cs sg13_lv_pmos w=128u l=0.5u ng=8 as=30.4p ad=24.4p ps=171.6u pd=134u
XM2 drt vocm cr cr sg13_lv_pmos w=128u l=0.5u ng=8 as=30.4p ad=24.4p ps=171.6u pd=134u

* sense side: nmos mirror with a cascode on its output sinks from vcmfb; 64 um2 each for a small
* current offset. the cascode gate hangs on dt behind XRT, so its gate capacitance makes a pole in the
* common-mode loop: keep it short and narrow (32u/2u left 46 deg at ff_hot and L0).
* 8 kohm lifts its gate 0.3 V over the mirror's, for 43 mV of margin on XM4 and on XM1 at 85 C
XRT dt ds vss rppd w=1u l=31u b=0
XM3 ds ds vss vss sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XM4 s ds vss vss sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XMC vcmfb dt s vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* reference side: folded through a pmos mirror to source into vcmfb. its nmos output is cascoded as
* the sense side's, so both mirrors lose the same share to their lower vds and the output common mode
* stays within 0.3 mV of vocm at the three corners; a cascode on one side alone put it 6 to 17 mV low
XRT2 drt dr vss rppd w=1u l=31u b=0
XM5 dr dr vss vss sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XM6 s6 dr vss vss sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
XMC6 pg drt s6 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM7 pg pg vdd vdd sg13_lv_pmos w=16u l=0.6u ng=2 as=4.24p ad=3.04p ps=25.1u pd=16.8u
XM8 vcmfb pg vdd vdd sg13_lv_pmos w=16u l=0.6u ng=2 as=4.24p ad=3.04p ps=25.1u pd=16.8u

* miller compensation across the loads; differential currents cancel at vcmfb. half of it returns
* through the cascode source s, which rests at vss in power-down and at about 0.2 V in operation, so
* its charge barely changes at release and the kick's edge draws only the other half from the outputs.
* the half on vcmfb stays as the brake that holds the outputs before the error amplifier is up
XCM1 vcmfb outp cap_cmim w=17u l=17u
XCM2 vcmfb outn cap_cmim w=17u l=17u
XCM3 s outp cap_cmim w=17u l=17u
XCM4 s outn cap_cmim w=17u l=17u

* power-down: loads and mirrors off
XMP1 vcmfb pd_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 pg pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3 ds pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4 dr pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP5 s pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends frivga_cmfb
