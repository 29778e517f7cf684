Blocks of the filter for its model: each OTA, the capacitors, the switches and the latch
.include cells/lowpass.spice

Vsupply vdd 0 {vdd}
Vreference vref 0 0.2
Vlogic_low logic_low 0 0

Xbias vdd 0 vcm tail1 tail2 tail3 tail4 ibias1 ibias2 ibias3 ibias4 ibias_ref bias

* Each OTA has its inputs and outputs at vcm through sources. The first run drives the inputs
* and reads the short-circuit output current, the second drives the outputs.
Vinput1p in1p vcm dc 0 ac 0.5
Vinput1n in1n vcm dc 0 ac -0.5
Voutput1p out1p vcm dc 0 ac 0.5
Voutput1n out1n vcm dc 0 ac -0.5
Xota1 vdd 0 in1p in1n out1p out1n vcm out1p out1n tail1 ibias1 ibias_ref vref reference reference
+ logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low ota_trim

Vinput2p in2p vcm dc 0 ac 0.5
Vinput2n in2n vcm dc 0 ac -0.5
Voutput2p out2p vcm dc 0 ac 0.5
Voutput2n out2n vcm dc 0 ac -0.5
Xota2 vdd 0 in2p in2n out2p out2n vcm out2p out2n source2p source2n tap2p tap2n tail2 ibias2 ota

Vinput3p in3p vcm dc 0 ac 0.5
Vinput3n in3n vcm dc 0 ac -0.5
Voutput3p out3p vcm dc 0 ac 0.5
Voutput3n out3n vcm dc 0 ac -0.5
Xota3 vdd 0 in3p in3n out3p out3n vcm out3p out3n source3p source3n tap3p tap3n tail3 ibias3 ota

Vinput4p in4p vcm dc 0 ac 0.5
Vinput4n in4n vcm dc 0 ac -0.5
Voutput4p out4p vcm dc 0 ac 0.5
Voutput4n out4n vcm dc 0 ac -0.5
Xota4 vdd 0 in4p in4n out4p out4n vcm out4p out4n source4p source4n tap4p tap4n tail4 ibias4 ota

* integrating capacitors
Vc1p c1p vcm dc 0 ac 0.5
Vc1n c1n vcm dc 0 ac -0.5
Xc1 c1p c1n 0 capacitor_c1
Vc2p c2p vcm dc 0 ac 0.5
Vc2n c2n vcm dc 0 ac -0.5
Xc2 c2p c2n 0 capacitor_c2

* Switches in normal mode, with the filter input and OTA1's input side at vcm. OTA2's input
* reaches x1 through its switch, so the first run's input capacitance of OTA2 is added to x1.
Vswitch_inp switch_inp vcm 0
Vswitch_inn switch_inn vcm 0
Vswitch_x1p switch_x1p vcm dc 0 ac 0.5
Vswitch_x1n switch_x1n vcm dc 0 ac -0.5
Vswitch_outp switch_outp vcm dc 0 ac 0.5
Vswitch_outn switch_outn vcm dc 0 ac -0.5
Xswitch vdd 0 logic_low logic_low switch_inp switch_inn switch_outp switch_outn switch_x1p switch_x1n
+ vcm switch_inp switch_inn switch_in2p switch_in2n sw_test

* latch on x1, strobe low
Vlatch_p latch_p vcm dc 0 ac 0.5
Vlatch_n latch_n vcm dc 0 ac -0.5
Xlatch vdd 0 logic_low latch_p latch_n latch_q latch

.control
set num_threads=1
op
print v(vcm)
* differential current into a source's plus node, per volt, at 1 Hz and near the corner
* (points 0 and 5 of a decade sweep)
ac dec 1 1 100k
let omega = 2*pi*100e3
if abs(frequency[5] - 100e3) gt 1
  echo "ERROR: point 5 of the sweep is not at 100 kHz"
end
let transconductance_1 = (i(voutput1p) - i(voutput1n))/2
let transconductance_2 = (i(voutput2p) - i(voutput2n))/2
let transconductance_3 = (i(voutput3p) - i(voutput3n))/2
let transconductance_4 = (i(voutput4p) - i(voutput4n))/2
let input_current_2 = -(i(vinput2p) - i(vinput2n))/2
let input_current_3 = -(i(vinput3p) - i(vinput3n))/2
let input_current_4 = -(i(vinput4p) - i(vinput4n))/2
let g1_us = 1e6*real(transconductance_1[0])
let g2_us = 1e6*real(transconductance_2[0])
let g3_us = 1e6*real(transconductance_3[0])
let g4_us = 1e6*real(transconductance_4[0])
let input2_ff = 1e15*imag(input_current_2[5])/omega
let input3_ff = 1e15*imag(input_current_3[5])/omega
let input4_ff = 1e15*imag(input_current_4[5])/omega
print g1_us g2_us g3_us g4_us input2_ff input3_ff input4_ff

alter vinput1p acmag=0
alter vinput1n acmag=0
alter vinput2p acmag=0
alter vinput2n acmag=0
alter vinput3p acmag=0
alter vinput3n acmag=0
alter vinput4p acmag=0
alter vinput4n acmag=0
ac dec 1 1 100k
let omega = 2*pi*100e3
let output_current_1 = -(i(voutput1p) - i(voutput1n))/2
let output_current_2 = -(i(voutput2p) - i(voutput2n))/2
let output_current_3 = -(i(voutput3p) - i(voutput3n))/2
let output_current_4 = -(i(voutput4p) - i(voutput4n))/2
let output1_ns = 1e9*real(output_current_1[0])
let output2_ns = 1e9*real(output_current_2[0])
let output3_ns = 1e9*real(output_current_3[0])
let output4_ns = 1e9*real(output_current_4[0])
let output1_ff = 1e15*imag(output_current_1[5])/omega
let output2_ff = 1e15*imag(output_current_2[5])/omega
let output3_ff = 1e15*imag(output_current_3[5])/omega
let output4_ff = 1e15*imag(output_current_4[5])/omega
print output1_ns output2_ns output3_ns output4_ns output1_ff output2_ff output3_ff output4_ff
let current_c1 = -(i(vc1p) - i(vc1n))/2
let current_c2 = -(i(vc2p) - i(vc2n))/2
let current_switch_x1 = -(i(vswitch_x1p) - i(vswitch_x1n))/2
let current_switch_out = -(i(vswitch_outp) - i(vswitch_outn))/2
let current_latch = -(i(vlatch_p) - i(vlatch_n))/2
let c1_ff = 1e15*imag(current_c1[5])/omega
let c2_ff = 1e15*imag(current_c2[5])/omega
let switch_x1_ff = 1e15*imag(current_switch_x1[5])/omega
let switch_out_ff = 1e15*imag(current_switch_out[5])/omega
let latch_ff = 1e15*imag(current_latch[5])/omega
print c1_ff c2_ff switch_x1_ff switch_out_ff latch_ff
.endc
