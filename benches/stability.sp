Common-mode and reference loops, broken in place
.include cells/lowpass.spice
.include benches/sources.spice
.include benches/code_sources.spice

* One probe breaks the common-mode sense of both OTAs on a node pair, because their
* loops add there. Each source puts its ac signal between a node and the gates that sense it.
Vprobe_x1p x1_sensep x1p dc 0 ac 0
Vprobe_x1n x1_sensen x1n dc 0 ac 0
Vprobe_outp out_sensep outp dc 0 ac 0
Vprobe_outn out_sensen outn dc 0 ac 0
Vprobe_reference ref_sense ref_node dc 0 ac 0

Xdut vdd 0 inp inn outp outn vcm vref test_mode x1_reset strobe half_step sign
+ code0 code1 code2 code3 code4 code5 code6 code7 cmp
+ x1p x1n x1_sensep x1_sensen out_sensep out_sensen ref_sense ref_node lowpass_core

.control
let pm_x1 = 0
let pm_out = 0

* return ratio T = -v(node)/v(sense); phase margin is 180 degrees plus its phase at |T| = 1
alter vprobe_x1p acmag = 1
alter vprobe_x1n acmag = 1
ac dec 20 10 100meg
let loop = -(v(x1p) + v(x1n))/(v(x1_sensep) + v(x1_sensen))
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac x1_unity_hz when loop_mag=1 fall=1
meas ac x1_phase find loop_phase at=x1_unity_hz
let pm_x1 = 180 + x1_phase
print pm_x1

alter vprobe_x1p acmag = 0
alter vprobe_x1n acmag = 0
alter vprobe_outp acmag = 1
alter vprobe_outn acmag = 1
ac dec 20 10 100meg
let loop = -(v(outp) + v(outn))/(v(out_sensep) + v(out_sensen))
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac out_unity_hz when loop_mag=1 fall=1
meas ac out_phase find loop_phase at=out_unity_hz
let pm_out = 180 + out_phase
print pm_out

let cmfb_pm_deg = pm_x1 + (pm_out - pm_x1)*(pm_out lt pm_x1)
print cmfb_pm_deg

alter vprobe_outp acmag = 0
alter vprobe_outn acmag = 0
alter vprobe_reference acmag = 1
ac dec 20 10 100meg
let loop = -v(ref_node)/v(ref_sense)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ref_unity_hz when loop_mag=1 fall=1
meas ac ref_phase find loop_phase at=ref_unity_hz
let vref_pm_deg = 180 + ref_phase
print vref_pm_deg
.endc
