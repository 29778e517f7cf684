* Input OTA with the constant-resistance tail offset generator

* Steering of one DAC bit: to its tap while the code bit is high, to M while it is low, and to
* the M sink's diode while the other DAC carries the code.
* At ss, -40 C and 1.08 V a switch with its source near 0.4 V keeps only about 0.1 V over its
* threshold, so the upper bits get wider switches: a minimum one limited the MSB to 2.5 uA.
.subckt dac_steer vss out tap tail sink code code_b active idle w=0.3u
XScode out code code_on vss sg13_lv_nmos w={w} l=0.13u ng=1 as={0.3*w*1e-6} ad={0.3*w*1e-6} ps={2*w+0.6u} pd={2*w+0.6u}
XScode_active code_on active tap vss sg13_lv_nmos w={w} l=0.13u ng=1 as={0.3*w*1e-6} ad={0.3*w*1e-6} ps={2*w+0.6u} pd={2*w+0.6u}
XSoff out code_b off vss sg13_lv_nmos w={w} l=0.13u ng=1 as={0.3*w*1e-6} ad={0.3*w*1e-6} ps={2*w+0.6u} pd={2*w+0.6u}
XSoff_active off active tail vss sg13_lv_nmos w={w} l=0.13u ng=1 as={0.3*w*1e-6} ad={0.3*w*1e-6} ps={2*w+0.6u} pd={2*w+0.6u}
XSidle out idle sink vss sg13_lv_nmos w={w} l=0.13u ng=1 as={0.3*w*1e-6} ad={0.3*w*1e-6} ps={2*w+0.6u} pd={2*w+0.6u}
.ends dac_steer

.subckt ota_trim vdd vss inp inn outp outn vcm sensep sensen tail ibias ibias_ref vref ref_sense ref_node
+ sign half_step code0 code1 code2 code3 code4 code5 code6 code7

Xcore vdd vss inp inn outp outn vcm sensep sensen sl sr tap_l tap_r tail ibias
+ foldp foldn cmfb vbp vcp vcn sinkp sinkn ota_core

* reference amplifier bias
XMref_bias ibias_ref ibias_ref vss vss sg13_lv_nmos w=2u l=8u ng=1 m=4 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 0.5 uA from the bias block
XMref_bias_sink ref_tail_gate ibias_ref vss vss sg13_lv_nmos w=2u l=8u ng=1 m=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 0.25 uA
XMref_tail_diode ref_tail_gate ref_tail_gate vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMref_tail ref_tail ref_tail_gate vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 0.25 uA tail for the PMOS pair
XMref_second_load ref_drive ref_tail_gate vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 0.25 uA for the second stage

* reference amplifier, PMOS pair for the 0.2 V input and a common-source second stage
XMref_in_sense ref_mirror ref_sense ref_tail vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ sense on the diode side, the second stage inverts; 32 um2 against offset, which scales every step
XMref_in_vref ref_first vref ref_tail vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XMref_load_diode ref_mirror ref_mirror vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ 32 um2, the larger share of the offset
XMref_load ref_first ref_mirror vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMref_second ref_drive ref_first vss vss sg13_lv_nmos w=4u l=8u ng=1 m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ load density at twice the current, so ref_first sits at the diode's level
XCref_compensation ref_node ref_first cap_cmim w=20u l=20u $ 0.6 pF Miller capacitor through the follower, so no right-half-plane zero

* reference branch, I_REF = VREF / R_REF through the diode whose gate feeds the DACs
XMref_unit dac_gate dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=98 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 98 DAC units carry I_REF, 20.2 nA a unit
XMref_pass dac_gate ref_drive ref_node vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u $ wide for a low VGS, the loop drives this follower and not the DAC gate line
* Each DAC path gains the leakage of its cascode's two junctions at 105 C. An off copy of the
* 98 cascodes, with its source on the gate line and its drain on R_REF, takes the same leakage
* from the reference branch, so the units carry it less.
XMref_leak ref_node vdd dac_gate vdd sg13_lv_pmos w=1u l=2u ng=1 m=98 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ gate on vdd, off

* R_REF, 34 units of the tail resistor's unit, 101 kohm
* A step is VREF / (34 x 98), 60 uV, whatever the sheet resistance and its temperature.
XRref1 ref_node ref1 vss rppd w=1.5u l=16.875u b=0
XRref2 ref1 ref2 vss rppd w=1.5u l=16.875u b=0
XRref3 ref2 ref3 vss rppd w=1.5u l=16.875u b=0
XRref4 ref3 ref4 vss rppd w=1.5u l=16.875u b=0
XRref5 ref4 ref5 vss rppd w=1.5u l=16.875u b=0
XRref6 ref5 ref6 vss rppd w=1.5u l=16.875u b=0
XRref7 ref6 ref7 vss rppd w=1.5u l=16.875u b=0
XRref8 ref7 ref8 vss rppd w=1.5u l=16.875u b=0
XRref9 ref8 ref9 vss rppd w=1.5u l=16.875u b=0
XRref10 ref9 ref10 vss rppd w=1.5u l=16.875u b=0
XRref11 ref10 ref11 vss rppd w=1.5u l=16.875u b=0
XRref12 ref11 ref12 vss rppd w=1.5u l=16.875u b=0
XRref13 ref12 ref13 vss rppd w=1.5u l=16.875u b=0
XRref14 ref13 ref14 vss rppd w=1.5u l=16.875u b=0
XRref15 ref14 ref15 vss rppd w=1.5u l=16.875u b=0
XRref16 ref15 ref16 vss rppd w=1.5u l=16.875u b=0
XRref17 ref16 ref17 vss rppd w=1.5u l=16.875u b=0
XRref18 ref17 ref18 vss rppd w=1.5u l=16.875u b=0
XRref19 ref18 ref19 vss rppd w=1.5u l=16.875u b=0
XRref20 ref19 ref20 vss rppd w=1.5u l=16.875u b=0
XRref21 ref20 ref21 vss rppd w=1.5u l=16.875u b=0
XRref22 ref21 ref22 vss rppd w=1.5u l=16.875u b=0
XRref23 ref22 ref23 vss rppd w=1.5u l=16.875u b=0
XRref24 ref23 ref24 vss rppd w=1.5u l=16.875u b=0
XRref25 ref24 ref25 vss rppd w=1.5u l=16.875u b=0
XRref26 ref25 ref26 vss rppd w=1.5u l=16.875u b=0
XRref27 ref26 ref27 vss rppd w=1.5u l=16.875u b=0
XRref28 ref27 ref28 vss rppd w=1.5u l=16.875u b=0
XRref29 ref28 ref29 vss rppd w=1.5u l=16.875u b=0
XRref30 ref29 ref30 vss rppd w=1.5u l=16.875u b=0
XRref31 ref30 ref31 vss rppd w=1.5u l=16.875u b=0
XRref32 ref31 ref32 vss rppd w=1.5u l=16.875u b=0
XRref33 ref32 ref33 vss rppd w=1.5u l=16.875u b=0
XRref34 ref33 vss vss rppd w=1.5u l=16.875u b=0

* DAC cascode bias
XMcascode_bias_sink dac_cascode ibias_ref vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 0.125 uA
XMcascode_bias_unit cascode_bias_mid cascode_bias_mid vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=6 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ unit density, so the units below the cascodes see VSD equal to the reference diode's
XMcascode_bias_diode dac_cascode dac_cascode cascode_bias_mid vdd sg13_lv_pmos w=1u l=2u ng=1 m=6 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ cascode density

* M sink
* The DAC that does not carry the code sends its full scale, and a second half unit, into the
* sink's diode, so the sink takes from M exactly what the active DAC and the first half unit
* put into the tail. OTA1's pair then carries OTA3's current within 2 % at every code.
* M sits at 0.3 V at ss_cold, too low for a cascode, so each side is a self-cascode: a wide
* short device over a narrow long one on the same gate. The lower device's VDS then hardly
* follows M, which moves from 0.3 V at ss_cold to 0.5 V at ff_hot.
XMsink_diode_top sink_input sink_input sink_diode_mid vss sg13_lv_nmos w=8u l=1u ng=1 m=8 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ 32 times the lower device's W/L, which leaves the lower one about 0.1 V of VDS
XMsink_diode sink_diode_mid sink_input sink_diode_source vss sg13_lv_nmos w=2u l=8u ng=1 m=8 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 5.2 uA, 1:1 with the M sink
XRsink_diode sink_diode_source vss vss rppd w=1.5u l=68u b=0 $ 60 mV, keeps the mirror a resistor ratio
XMsink_top tail sink_input sink_mid vss sg13_lv_nmos w=8u l=1u ng=1 m=8 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XMsink sink_mid sink_input sink_source vss sg13_lv_nmos w=2u l=8u ng=1 m=8 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XRsink sink_source vss vss rppd w=1.5u l=68u b=0
XMsink_half_1 sink_half_1 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ two units in series make the half unit
XMsink_half_2 sink_half_source dac_gate sink_half_1 vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMsink_half_cascode sink_input dac_cascode sink_half_source vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* logic complements
XMinv_sign_p sign_b sign vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ minimum inverter, static only
XMinv_sign_n sign_b sign vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMinv_half_p half_step_b half_step vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMinv_half_n half_step_b half_step vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMinv0_p code0_b code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMinv0_n code0_b code0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMinv1_p code1_b code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMinv1_n code1_b code1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMinv2_p code2_b code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMinv2_n code2_b code2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMinv3_p code3_b code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMinv3_n code3_b code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMinv4_p code4_b code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMinv4_n code4_b code4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMinv5_p code5_b code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMinv5_n code5_b code5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMinv6_p code6_b code6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMinv6_n code6_b code6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMinv7_p code7_b code7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMinv7_n code7_b code7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* half unit for rounding: to the tap opposite the active DAC while half_step is high, else to M
XMhalf_1 half_1 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ two units in series carry half a unit
XMhalf_2 half_cascode_source dac_gate half_1 vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMhalf_cascode half dac_cascode half_cascode_source vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XShalf_l1 half half_step half_l vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XShalf_l2 half_l sign_b tap_l vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XShalf_r1 half half_step half_r vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XShalf_r2 half_r sign tap_r vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XShalf_m half half_step_b tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* DAC into tap_r, carries the code when sign is low
* A unit is one 2 by 8 um device at 20 nA. Each row of the array is one group of up to sixteen
* units with its own cascode, so a bit is its rows in parallel.
XMr0 r0_mid dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 16 um2 unit, so the MSB step keeps within 120 uV
XMr0_cascode r0 dac_cascode r0_mid vdd sg13_lv_pmos w=1u l=2u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ cascode, the tap follows VGS(T)
XSr0 vss r0 tap_r tail sink_input code0 code0_b sign_b sign dac_steer w=0.3u $ minimum switches up to bit 4, 0.36 uA
XMr1 r1_mid dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMr1_cascode r1 dac_cascode r1_mid vdd sg13_lv_pmos w=1u l=2u ng=1 m=2 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSr1 vss r1 tap_r tail sink_input code1 code1_b sign_b sign dac_steer
XMr2 r2_mid dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=4 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMr2_cascode r2 dac_cascode r2_mid vdd sg13_lv_pmos w=1u l=2u ng=1 m=4 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSr2 vss r2 tap_r tail sink_input code2 code2_b sign_b sign dac_steer
XMr3 r3_mid dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=8 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMr3_cascode r3 dac_cascode r3_mid vdd sg13_lv_pmos w=1u l=2u ng=1 m=8 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSr3 vss r3 tap_r tail sink_input code3 code3_b sign_b sign dac_steer
XMr4_0 r4_mid0 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=8 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMr4_0_cascode r4 dac_cascode r4_mid0 vdd sg13_lv_pmos w=1u l=2u ng=1 m=8 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMr4_1 r4_mid1 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=8 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMr4_1_cascode r4 dac_cascode r4_mid1 vdd sg13_lv_pmos w=1u l=2u ng=1 m=8 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSr4 vss r4 tap_r tail sink_input code4 code4_b sign_b sign dac_steer
XMr5_0 r5_mid0 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMr5_0_cascode r5 dac_cascode r5_mid0 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMr5_1 r5_mid1 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMr5_1_cascode r5 dac_cascode r5_mid1 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSr5 vss r5 tap_r tail sink_input code5 code5_b sign_b sign dac_steer w=0.6u
XMr6_0 r6_mid0 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMr6_0_cascode r6 dac_cascode r6_mid0 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMr6_1 r6_mid1 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMr6_1_cascode r6 dac_cascode r6_mid1 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMr6_2 r6_mid2 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMr6_2_cascode r6 dac_cascode r6_mid2 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMr6_3 r6_mid3 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMr6_3_cascode r6 dac_cascode r6_mid3 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSr6 vss r6 tap_r tail sink_input code6 code6_b sign_b sign dac_steer w=1.2u
XMr7_0 r7_mid0 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMr7_0_cascode r7 dac_cascode r7_mid0 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMr7_1 r7_mid1 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMr7_1_cascode r7 dac_cascode r7_mid1 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMr7_2 r7_mid2 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMr7_2_cascode r7 dac_cascode r7_mid2 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMr7_3 r7_mid3 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMr7_3_cascode r7 dac_cascode r7_mid3 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMr7_4 r7_mid4 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMr7_4_cascode r7 dac_cascode r7_mid4 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMr7_5 r7_mid5 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMr7_5_cascode r7 dac_cascode r7_mid5 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMr7_6 r7_mid6 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMr7_6_cascode r7 dac_cascode r7_mid6 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMr7_7 r7_mid7 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMr7_7_cascode r7 dac_cascode r7_mid7 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSr7 vss r7 tap_r tail sink_input code7 code7_b sign_b sign dac_steer w=2.4u $ 2.9 uA at ss with the low resistor corner, within 30 mV

* DAC into tap_l, carries the code when sign is high
XMl0 l0_mid dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMl0_cascode l0 dac_cascode l0_mid vdd sg13_lv_pmos w=1u l=2u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSl0 vss l0 tap_l tail sink_input code0 code0_b sign sign_b dac_steer w=0.3u $ minimum switches up to bit 4, 0.36 uA
XMl1 l1_mid dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMl1_cascode l1 dac_cascode l1_mid vdd sg13_lv_pmos w=1u l=2u ng=1 m=2 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSl1 vss l1 tap_l tail sink_input code1 code1_b sign sign_b dac_steer
XMl2 l2_mid dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=4 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMl2_cascode l2 dac_cascode l2_mid vdd sg13_lv_pmos w=1u l=2u ng=1 m=4 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSl2 vss l2 tap_l tail sink_input code2 code2_b sign sign_b dac_steer
XMl3 l3_mid dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=8 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMl3_cascode l3 dac_cascode l3_mid vdd sg13_lv_pmos w=1u l=2u ng=1 m=8 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSl3 vss l3 tap_l tail sink_input code3 code3_b sign sign_b dac_steer
XMl4_0 l4_mid0 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=8 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMl4_0_cascode l4 dac_cascode l4_mid0 vdd sg13_lv_pmos w=1u l=2u ng=1 m=8 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMl4_1 l4_mid1 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=8 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMl4_1_cascode l4 dac_cascode l4_mid1 vdd sg13_lv_pmos w=1u l=2u ng=1 m=8 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSl4 vss l4 tap_l tail sink_input code4 code4_b sign sign_b dac_steer
XMl5_0 l5_mid0 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMl5_0_cascode l5 dac_cascode l5_mid0 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMl5_1 l5_mid1 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMl5_1_cascode l5 dac_cascode l5_mid1 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSl5 vss l5 tap_l tail sink_input code5 code5_b sign sign_b dac_steer w=0.6u
XMl6_0 l6_mid0 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMl6_0_cascode l6 dac_cascode l6_mid0 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMl6_1 l6_mid1 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMl6_1_cascode l6 dac_cascode l6_mid1 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMl6_2 l6_mid2 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMl6_2_cascode l6 dac_cascode l6_mid2 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMl6_3 l6_mid3 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMl6_3_cascode l6 dac_cascode l6_mid3 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSl6 vss l6 tap_l tail sink_input code6 code6_b sign sign_b dac_steer w=1.2u
XMl7_0 l7_mid0 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMl7_0_cascode l7 dac_cascode l7_mid0 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMl7_1 l7_mid1 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMl7_1_cascode l7 dac_cascode l7_mid1 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMl7_2 l7_mid2 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMl7_2_cascode l7 dac_cascode l7_mid2 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMl7_3 l7_mid3 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMl7_3_cascode l7 dac_cascode l7_mid3 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMl7_4 l7_mid4 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMl7_4_cascode l7 dac_cascode l7_mid4 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMl7_5 l7_mid5 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMl7_5_cascode l7 dac_cascode l7_mid5 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMl7_6 l7_mid6 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMl7_6_cascode l7 dac_cascode l7_mid6 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMl7_7 l7_mid7 dac_gate vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=16 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMl7_7_cascode l7 dac_cascode l7_mid7 vdd sg13_lv_pmos w=1u l=2u ng=1 m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSl7 vss l7 tap_l tail sink_input code7 code7_b sign sign_b dac_steer w=2.4u $ 2.9 uA at ss with the low resistor corner, within 30 mV

.ends ota_trim
