* Fully differential folded-cascode OTA with continuous-time common-mode feedback

* The inner nets that take wire loads in the schematic view are ports, so the filter's other OTAs
* can load them and the drawn one need not.
.subckt ota_core vdd vss inp inn outp outn vcm sensep sensen sl sr tap_l tap_r tail ibias
+ foldp foldn cmfb vbp vcp vcn sinkp sinkn

* input pair, each device in its own isolated p-well tied to its source
* With the body on vss the source step of the trim reached the input multiplied by the slope
* factor n, which moves 1 to 1.5 % between 27 C and either end of the range. The drain still
* pulls on VGS, so the trim reaches the input 1.5 to 2 % larger than the step, and less so
* for longer devices.
XM1 foldp inp sl sl sg13_lv_nmos w=40u l=8u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ weak inversion at 1.5 uA, 320 um2 for offset, 1/f and the drain's pull on VGS
XM2 foldn inn sr sr sg13_lv_nmos w=40u l=8u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u $ inp high pulls foldp down, so outp rises

* split tail, R_S about 47 kohm a half, 400 um2 because its mismatch times the PTAT tail current drifts
* The part next to M is one resistor unit (1.5 by 16.875 um, 2.97 kohm), the unit of R_REF,
* and the trim DACs feed the tap above it.
XRsl sl tap_l vss rppd w=1.5u l=253.125u b=0 $ fifteen units long
XRsl_unit tap_l tail vss rppd w=1.5u l=16.875u b=0
XRsr sr tap_r vss rppd w=1.5u l=253.125u b=0
XRsr_unit tap_r tail vss rppd w=1.5u l=16.875u b=0

* sink reference, a cascoded diode on ibias
XMbias_cascode ibias vcn nbias_cascode vss sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ copy of the output cascode, holds VDS of the reference like the sinks
XMbias_sink nbias_cascode ibias nbias vss sg13_lv_nmos w=4u l=8u ng=1 m=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ 1 uA, four units like each sink
XRbias_sink nbias vss vss rppd w=0.5u l=180u b=0 $ 94 mV at 1 uA

* PMOS bias branch
XMpbias_sink vcp ibias npbias vss sg13_lv_nmos w=4u l=8u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ one unit, 0.25 uA
XRpbias_sink npbias vss vss rppd w=0.5u l=720u b=0 $ four times the sink resistor
XRpbias vdd pbias_top vss rppd w=0.5u l=1128u b=0 $ eight times the folding resistor, same drop
XMpbias vbp vbp pbias_top vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ one folding unit at 0.25 uA
XRpcascode vbp vcp vss rppd w=0.5u l=1400u b=0 $ 0.18 V below vbp, which splits the headroom at ff_hot between the folding source and the output cascode

* NMOS cascode bias
XRncascode_top vdd ncascode_top vss rppd w=0.5u l=1128u b=0 $ as the PMOS bias, so its source copies vbp's current
XMncascode_source vcn vbp ncascode_top vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ 0.25 uA copy of the PMOS bias
XMncascode_diode vcn vcn ncascode_bottom vss sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ output cascode density at a quarter of its current
XRncascode ncascode_bottom vss vss rppd w=0.5u l=1790u b=0 $ 0.23 V, sink drop plus 0.14 V of sink VDS

* folding sources, fixed part
XRfoldp vdd topp vss rppd w=1.5u l=423u b=0 $ 0.15 V at 2 uA, gm R near 2 like the input pair, 630 um2 against drift
XRfoldn vdd topn vss rppd w=1.5u l=423u b=0
XMfoldp foldp vbp topp vdd sg13_lv_pmos w=8u l=4u ng=1 m=8 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ 2.0 uA, eight units, 256 um2 against load offset, wide for a low VSDsat at 105 C
XMfoldn foldn vbp topn vdd sg13_lv_pmos w=8u l=4u ng=1 m=8 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* folding sources, common-mode part
XRcmp vdd cmtopp vss rppd w=1u l=1352u b=0 $ 0.18 V at 0.5 uA, so mismatch is a VT step over 350 kohm
XRcmn vdd cmtopn vss rppd w=1u l=1352u b=0
XMcmp foldp cmfb cmtopp vdd sg13_lv_pmos w=1u l=1u ng=1 m=2 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 0.5 uA nominal, twice the cmfb load, short for a low VSDsat at 105 C
XMcmn foldn cmfb cmtopn vdd sg13_lv_pmos w=1u l=1u ng=1 m=2 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* output cascodes
XMpcascp outn vcp foldp vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u $ low density, so the folding node sits high and VSDsat is low
XMpcascn outp vcp foldn vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
XMncascp outp vcn sinkp vss sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ 1 uA
XMncascn outn vcn sinkn vss sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* current sinks
XMsinkp sinkp ibias nsinkp vss sg13_lv_nmos w=4u l=8u ng=1 m=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ 1 uA, 128 um2
XMsinkn sinkn ibias nsinkn vss sg13_lv_nmos w=4u l=8u ng=1 m=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XRsinkp nsinkp vss vss rppd w=1.5u l=540u b=0 $ 94 mV, 810 um2 as for R_S
XRsinkn nsinkn vss vss rppd w=1.5u l=540u b=0

* common-mode sense pairs, gates only on the sense pins
XMsensep sense_x sensep cm_tailp vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ small, its offset moves only the common mode
XMrefp cmfb vcm cm_tailp vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMsensen sense_x sensen cm_tailn vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMrefn cmfb vcm cm_tailn vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMcm_tailp cm_tailp ibias ncm_tailp vss sg13_lv_nmos w=4u l=8u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ one unit, 0.25 uA
XMcm_tailn cm_tailn ibias ncm_tailn vss sg13_lv_nmos w=4u l=8u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XRcm_tailp ncm_tailp vss vss rppd w=0.5u l=720u b=0 $ four times the reference sink's resistor at a quarter of its current
XRcm_tailn ncm_tailn vss vss rppd w=0.5u l=720u b=0

* common-mode loads
XMsense_x sense_x sense_x vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ diode that closes the sense side
XRcmfb vdd cmfb_top vss rppd w=0.5u l=1352u b=0 $ same drop as the common-mode part, so 0.25 uA here gives 0.5 uA there
XMcmfb cmfb cmfb cmfb_top vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ one unit of the common-mode sources, which mirror it twice

* The degenerated load alone puts a pole near 2 MHz on cmfb, and two OTAs on one node pair
* cross over there too. Bypassing its resistor above 100 kHz lifts that pole to the diode's gm.
XCcmfb_bypass cmfb_top vdd cap_cmim w=30u l=30u $ 1.35 pF MIM, a MOS gate here leaked enough at ff_hot to move the common mode

.ends ota_core
