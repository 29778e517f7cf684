* Trimmed gm-C low-pass filter, top level

* C1 = 16 pF, anti-parallel halves so both plates load each side alike
.subckt capacitor_c1 p n vss
Xc1a p n cap_cmim w=73u l=73u
Xc1b n p cap_cmim w=73u l=73u
* grounded part for the common-mode loop
Xc1p p vss cap_cmim w=18u l=18u
Xc1n n vss cap_cmim w=18u l=18u
* estimated wire loads
Xwire_p p vss cparasitic c=40f
Xwire_n n vss cparasitic c=40f
.ends capacitor_c1

* C2 = 8 pF
.subckt capacitor_c2 p n vss
Xc2a p n cap_cmim w=51.6u l=51.6u
Xc2b n p cap_cmim w=51.6u l=51.6u
* grounded part for the common-mode loop, as at C1
Xc2p p vss cap_cmim w=18u l=18u
Xc2n n vss cap_cmim w=18u l=18u
* estimated wire loads
Xwire_p p vss cparasitic c=40f
Xwire_n n vss cparasitic c=40f
.ends capacitor_c2

.subckt lowpass_core vdd vss inp inn outp outn vcm vref test_mode x1_reset strobe half_step sign
+ code0 code1 code2 code3 code4 code5 code6 code7 cmp
+ x1p x1n x1_sensep x1_sensen out_sensep out_sensen ref_sense ref_node

* logic to analog through kit buffers
Xbuffer_test test_mode_buffered test_mode vdd vss sg13g2_buf_1
Xbuffer_reset x1_reset_buffered x1_reset vdd vss sg13g2_buf_1
Xbuffer_strobe strobe_buffered strobe vdd vss sg13g2_buf_1
Xbuffer_half half_step_buffered half_step vdd vss sg13g2_buf_1
Xbuffer_sign sign_buffered sign vdd vss sg13g2_buf_1
Xbuffer_code0 code0_buffered code0 vdd vss sg13g2_buf_1
Xbuffer_code1 code1_buffered code1 vdd vss sg13g2_buf_1
Xbuffer_code2 code2_buffered code2 vdd vss sg13g2_buf_1
Xbuffer_code3 code3_buffered code3 vdd vss sg13g2_buf_1
Xbuffer_code4 code4_buffered code4 vdd vss sg13g2_buf_1
Xbuffer_code5 code5_buffered code5 vdd vss sg13g2_buf_1
Xbuffer_code6 code6_buffered code6 vdd vss sg13g2_buf_1
Xbuffer_code7 code7_buffered code7 vdd vss sg13g2_buf_1
Xbuffer_cmp cmp latch_q vdd vss sg13g2_buf_1

* bias and common mode
Xbias vdd vss vcm tail1 tail2 tail3 tail4 ibias1 ibias2 ibias3 ibias4 ibias_ref bias

* input and test-mode switches
Xswitch vdd vss test_mode_buffered x1_reset_buffered inp inn outp outn x1p x1n vcm in1p in1n in2p in2n
+ sw_test

* first integrator: OTA1 trimmed, OTA3 feeds the output back inverted
Xota1 vdd vss in1p in1n x1p x1n vcm x1_sensep x1_sensen tail1 ibias1 ibias_ref vref ref_sense ref_node
+ sign_buffered half_step_buffered code0_buffered code1_buffered code2_buffered code3_buffered
+ code4_buffered code5_buffered code6_buffered code7_buffered ota_trim
Xota3 vdd vss outn outp x1p x1n vcm x1_sensep x1_sensen source3p source3n tap3p tap3n tail3 ibias3 ota

* second integrator: OTA2 drives, OTA4 damps
Xota2 vdd vss in2p in2n outp outn vcm out_sensep out_sensen source2p source2n tap2p tap2n tail2 ibias2 ota
Xota4 vdd vss outn outp outp outn vcm out_sensep out_sensen source4p source4n tap4p tap4n tail4 ibias4 ota

* integrating capacitors with their wires
Xc1 x1p x1n vss capacitor_c1
Xc2 outp outn vss capacitor_c2

* test-mode comparator on x1
Xlatch vdd vss strobe_buffered x1p x1n latch_q latch

* estimated wire loads
Xwire_in1p in1p vss cparasitic c=15f
Xwire_in1n in1n vss cparasitic c=15f
Xwire_in2p in2p vss cparasitic c=15f
Xwire_in2n in2n vss cparasitic c=15f
Xwire_vcm vcm vss cparasitic c=60f
Xwire_vref vref vss cparasitic c=10f
.ends lowpass_core

* Every loop closed: the common-mode sense ports on the nodes that they regulate, the
* reference amplifier on its resistor. Benches that break a loop use lowpass_core.
.subckt lowpass vdd vss inp inn outp outn vcm vref test_mode x1_reset strobe half_step sign
+ code0 code1 code2 code3 code4 code5 code6 code7 cmp
Xcore vdd vss inp inn outp outn vcm vref test_mode x1_reset strobe half_step sign
+ code0 code1 code2 code3 code4 code5 code6 code7 cmp
+ x1p x1n x1p x1n outp outn reference reference lowpass_core
.ends lowpass
