* Constant-gm bias, start-up, OTA current mirrors and vcm divider

.subckt bias vdd vss vcm tail1 tail2 tail3 tail4 ibias1 ibias2 ibias3 ibias4 ibias_ref

* beta multiplier core, 1 uA a branch
* The NMOS pair runs in weak inversion with an 8:1 ratio, so the current is n UT ln(8) / R_B
* and a device's gm = I / (n UT) tracks 1 / R_B, like the OTAs' rppd degeneration.
XMcore1 nbias nbias vss vss sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ fingers of 10 um, the kit's widest
XMcore2 pgate nbias core_source vss sg13_lv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
XRcore core_source vss vss rppd w=0.5u l=142u b=0
XMcore3 pgate pgate vdd vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XMcore4 nbias pgate vdd vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* start-up
* kick sits high while the core is off and pumps current from pgate into nbias. Once the
* core runs, the nbias copy pulls kick to vss and only the weak pull-up is left. Its gate
* sits on vcm rather than vss, which keeps it near 30 nA.
XMpull_up1 pull_up1 vcm vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ five in series act as one 50 um long, past the kit's 10 um
XMpull_up2 pull_up2 vcm pull_up1 vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMpull_up3 pull_up3 vcm pull_up2 vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMpull_up4 pull_up4 vcm pull_up3 vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMpull_up5 kick vcm pull_up4 vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMsense kick nbias vss vss sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XMstart pgate kick nbias vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* tail reference, 1 uA in a degenerated diode
XMref_p tail_gate pgate vdd vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ copy of the core branch
XMref_n tail_gate tail_gate reference_source vss sg13_lv_nmos w=10u l=4u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ unit of the tails, VGS well above the near-zero VT of long devices at ff_hot
XRref reference_source vss vss rppd w=0.5u l=116u b=0 $ 60 mV at 1 uA

* tail sinks, 3 uA, three units each
* The 60 mV of degeneration makes the ratio a resistor ratio and raises the output resistance,
* so the tail follows the reference while M moves from 0.2 V to 0.45 V between corners. Units
* of tail1, tail3 and the reference are drawn interleaved about one centre, so OTA1 and OTA3
* get matched tails and the test-mode null stays put.
XMtail1 tail1 tail_gate tail1_source vss sg13_lv_nmos w=30u l=4u ng=3 as=9p ad=9p ps=60.6u pd=60.6u
XRtail1 tail1_source vss vss rppd w=1.5u l=116u b=0 $ a third of the reference resistor
XMtail3 tail3 tail_gate tail3_source vss sg13_lv_nmos w=30u l=4u ng=3 as=9p ad=9p ps=60.6u pd=60.6u
XRtail3 tail3_source vss vss rppd w=1.5u l=116u b=0
XMtail2 tail2 tail_gate tail2_source vss sg13_lv_nmos w=30u l=4u ng=3 as=9p ad=9p ps=60.6u pd=60.6u
XRtail2 tail2_source vss vss rppd w=1.5u l=116u b=0
XMtail4 tail4 tail_gate tail4_source vss sg13_lv_nmos w=30u l=4u ng=3 as=9p ad=9p ps=60.6u pd=60.6u
XRtail4 tail4_source vss vss rppd w=1.5u l=116u b=0

* OTA bias sources, 1 uA, copies of the core PMOS
XMbias1 ibias1 pgate vdd vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XMbias2 ibias2 pgate vdd vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XMbias3 ibias3 pgate vdd vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XMbias4 ibias4 pgate vdd vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* DAC reference amplifier bias, 0.5 uA
XMbias_ref_top bias_ref_upper pgate vdd vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ two core devices in series
XMbias_ref ibias_ref pgate bias_ref_upper vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* vcm divider, 2 uA, six 50 kohm units a half, interleaved
XRtop1 vdd top1 vss rppd w=0.5u l=96u b=0
XRtop2 top1 top2 vss rppd w=0.5u l=96u b=0
XRtop3 top2 top3 vss rppd w=0.5u l=96u b=0
XRtop4 top3 top4 vss rppd w=0.5u l=96u b=0
XRtop5 top4 top5 vss rppd w=0.5u l=96u b=0
XRtop6 top5 vcm vss rppd w=0.5u l=96u b=0
XRbottom1 vcm bottom1 vss rppd w=0.5u l=96u b=0
XRbottom2 bottom1 bottom2 vss rppd w=0.5u l=96u b=0
XRbottom3 bottom2 bottom3 vss rppd w=0.5u l=96u b=0
XRbottom4 bottom3 bottom4 vss rppd w=0.5u l=96u b=0
XRbottom5 bottom4 bottom5 vss rppd w=0.5u l=96u b=0
XRbottom6 bottom5 vss vss rppd w=0.5u l=96u b=0
XCvcm vcm vss cap_cmim w=81u l=81u

* estimated wire loads
Xwire_nbias nbias vss cparasitic c=10f
Xwire_pgate pgate vdd cparasitic c=20f
Xwire_tail_gate tail_gate vss cparasitic c=20f
Xwire_reference_source reference_source vss cparasitic c=5f
Xwire_core_source core_source vss cparasitic c=5f
Xwire_kick kick vss cparasitic c=2f
Xwire_tail1 tail1 vss cparasitic c=10f
Xwire_tail2 tail2 vss cparasitic c=10f
Xwire_tail3 tail3 vss cparasitic c=10f
Xwire_tail4 tail4 vss cparasitic c=10f
Xwire_ibias1 ibias1 vss cparasitic c=10f
Xwire_ibias2 ibias2 vss cparasitic c=10f
Xwire_ibias3 ibias3 vss cparasitic c=10f
Xwire_ibias4 ibias4 vss cparasitic c=10f
Xwire_ibias_ref ibias_ref vss cparasitic c=10f
.ends bias
