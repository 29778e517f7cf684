Input OTA in place: open-loop gain and headroom at the low edge of the input window
.include cells/lowpass.spice

Vsupply vdd 0 {vdd}
Vreference vref 0 0.2
Vlogic_low logic_low 0 0

Xbias vdd 0 vcm tail1 tail2 tail3 tail4 ibias1 ibias2 ibias3 ibias4 ibias_ref bias

* OTA1 with the other output on x1 (OTA3, inputs at vcm), C1 and the latch
Xota1 vdd 0 in1p in1n x1p x1n vcm x1p x1n tail1 ibias1 ibias_ref vref reference reference
+ logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low ota_trim
Xota3 vdd 0 vcm vcm x1p x1n vcm x1p x1n source3p source3n tap3p tap3n tail3 ibias3 ota
Xc1 x1p x1n 0 capacitor_c1
Xlatch vdd 0 logic_low x1p x1n latch_q latch

* Next stage, OTA2 into C2 with OTA4 across it; the test switch that passes x1 to OTA2 in normal
* mode is left out, since only gates load it at DC.
Xota2 vdd 0 x1p x1n outp outn vcm out_sensep out_sensen source2p source2n tap2p tap2n tail2 ibias2 ota
Xota4 vdd 0 outn outp outp outn vcm out_sensep out_sensen source4p source4n tap4p tap4n tail4 ibias4 ota
Xc2 outp outn 0 capacitor_c2

* The inductors close the loop at DC and set the input common mode 30 mV below vcm;
* above a microhertz the capacitors feed the test signal instead.
Lfeedback_p x1n feedback_p 1T
Vshift_p feedback_p in1p 30m
Lfeedback_n x1p feedback_n 1T
Vshift_n feedback_n in1n 30m
Cinput_p in1p signal_p 1
Cinput_n in1n signal_n 1
Vsignal_p signal_p 0 dc 0 ac 0.5
Vsignal_n signal_n 0 dc 0 ac -0.5

.control
op
let input_cm_mv = 1e3*(0.5*(v(in1p) + v(in1n)) - v(vcm))
* the input devices are drawn, so their VDS comes from nets
let vds_p = v(xota1.foldp) - v(xota1.sl)
let vds_n = v(xota1.foldn) - v(xota1.sr)
let input_vds_mv = 1e3*(vds_p + (vds_n - vds_p)*(vds_n lt vds_p))
let tail_vds_mv = 1e3*v(tail1)
let output_cm_mv = 1e3*(0.5*(v(x1p) + v(x1n)) - v(vcm))
print input_cm_mv output_cm_mv input_vds_mv tail_vds_mv

ac dec 10 1 10meg
let gain = mag((v(x1p) - v(x1n))/(v(in1p) - v(in1n)))
meas ac gain_1hz find gain at=1
let gain_db = db(gain_1hz)
print gain_db
.endc
