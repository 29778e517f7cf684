Trim range and step from a sweep of every signed code
.include cells/lowpass.spice
.include benches/sources.spice
.include benches/code_ramp.spice

Xdut vdd 0 inp inn outp outn vcm vref test_mode x1_reset strobe half_step sign
+ code0 code1 code2 code3 code4 code5 code6 code7 cmp lowpass

* A 1 Tohm shunt from every node to ground, a few pA at most. Without it an operating point of
* the extracted core at -40 C (code 192 of ss_cold sample 4) failed gmin and source stepping, and
* the transient fallback stopped before the DAC cascode bias had settled.
.option rshunt=1e12

.param all_points=0
Vall_points all_points 0 {all_points}

.control
let out = 0
let out_plus = 0
let out_minus = 0
let dc_gain = 1
let magnitude = 0
let level = 0
let bit = 0
let code = 0
let index = 0
let room = vector(2)
let cold = vector(2)
let hot = vector(2)
let trim_room = 0
let trim_cold = 0
let trim_hot = 0
let supply = @vsupply[dc]

* Operating points on both sides of every major transition, which the staircase must match;
* with all_points set, at every code.
let codes = vector(15)
let codes[0] = -192
let codes[1] = -191
let codes[2] = -128
let codes[3] = -127
let codes[4] = -64
let codes[5] = -63
let codes[6] = -1
let codes[7] = 0
let codes[8] = 1
let codes[9] = 63
let codes[10] = 64
let codes[11] = 127
let codes[12] = 128
let codes[13] = 191
let codes[14] = 192
if @vall_points[dc] gt 0.5
  let codes = vector(511) - 255
end

* passband gain at code 0 refers the output to the input
alter vdiff dc = 1m
op
let out_plus = v(outp) - v(outn)
alter vdiff dc = -1m
op
let out_minus = v(outp) - v(outn)
alter vdiff dc = 0
let dc_gain = (out_plus - out_minus)/2m
print dc_gain

* codes were made before the first analysis, so they outlive it
let index = 0
while index lt length(codes)
  let code = codes[index]
  let magnitude = abs(code)
  let level = supply*(code lt 0)
  alter vsign dc = $&level
  let bit = 0
  while bit lt 8
    let level = supply*(floor(magnitude/2^bit) % 2)
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let out = v(outp) - v(outn)
  echo "point $&code $&out"
  let index = index + 1
end
alter vsign dc = 0
let bit = 0
while bit lt 8
  alter vcode$&bit dc = 0
  let bit = bit + 1
end

* The sweep is a transient, because an operating point at each code falls back to gmin
* stepping and takes seconds. Each code is read 18 us after its edge, long after the edge's
* truncation error has decayed, so the edges may take larger steps. In a one-off run of 26 codes
* at tt that saved 40 % of the points and moved no plateau by more than 0.13 uV.
save v(outp) v(outn)
option trtol=100
tran 1u 10.27m 0 2u
let output = v(outp) - v(outn)
wrdata sweep.txt output

* Trim voltage at full code from 27 C to each end, each point from the offsets at code 0 and
* code 255 with the input at -1, 0 and +1 mV. The sweeps start converged at 27 C, and the
* option temp before each sweep only names its far end in the log.
foreach full 0 1
  if $full eq 1
    foreach bit 0 1 2 3 4 5 6 7
      alter vcode$bit dc = $&supply
    end
  end
  option temp=-40
  dc vdiff -1m 1m 1m temp 27 -40 -6.7
  let out = v(outp) - v(outn)
  let room[$full] = out[1]/((out[2] - out[0])/2m)
  let cold[$full] = out[31]/((out[32] - out[30])/2m)
  option temp=105
  dc vdiff -1m 1m 1m temp 27 105 7.8
  let out = v(outp) - v(outn)
  let hot[$full] = out[31]/((out[32] - out[30])/2m)
end
let trim_room = room[1] - room[0]
let trim_cold = cold[1] - cold[0]
let trim_hot = hot[1] - hot[0]
let trim_full_mv = 1e3*trim_room
let trim_tc_cold_ppm = 1e6*(trim_room - trim_cold)/trim_room/67
let trim_tc_hot_ppm = 1e6*(trim_hot - trim_room)/trim_room/78
print trim_full_mv trim_tc_cold_ppm trim_tc_hot_ppm
.endc
