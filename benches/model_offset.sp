Untrimmed offset, its drift and the trim step of the filter, for the model's spreads
.include benches/fixture.spice

.control
set num_threads=1
* vectors made before the first analysis live in the constant plot and survive later ones
let out = 0
let points = 0
let zero_room = 0
let zero_cold = 0
let zero_hot = 0
let up_room = 0
let up_cold = 0
let up_hot = 0
let down_room = 0
let down_cold = 0
let down_hot = 0
let vth_room = 0
let vth_cold = 0
let held = @vdiff[dc]
let input_step = held + 1m
option temp=27

* DC gain from a 1 mV input step at code zero
op
let zero_room = v(outp) - v(outn)
let vth_room = @n.xdut.xcore.xota3.xcore.xm1.nsg13_lv_nmos[vth]
alter vdiff dc = $&input_step
op
let dc_gain = (v(outp) - v(outn) - zero_room)/1m
alter vdiff dc = $&held
print dc_gain

* Each code is swept from 27 C to each end, so every point starts from a converged one.
* The option temp before each sweep only names its far end in the log.
foreach code 0 255 -255
  alter vcode dc = $code
  option temp=-40
  dc temp 27 -40 -6.7
  let out = v(outp) - v(outn)
  let points = length(out)
  if points ne 11
    echo "ERROR: the cold sweep holds $&points points, not 11"
    quit 1
  end
  if $code eq 0
    let zero_room = out[0]
    let zero_cold = out[10]
    let vth_cold = @n.xdut.xcore.xota3.xcore.xm1.nsg13_lv_nmos[vth]
  end
  if $code eq 255
    let up_room = out[0]
    let up_cold = out[10]
  end
  if $code eq -255
    let down_room = out[0]
    let down_cold = out[10]
  end
  option temp=105
  dc temp 27 105 7.8
  let out = v(outp) - v(outn)
  let points = length(out)
  if points ne 11
    echo "ERROR: the hot sweep holds $&points points, not 11"
    quit 1
  end
  if $code eq 0
    let zero_hot = out[10]
  end
  if $code eq 255
    let up_hot = out[10]
  end
  if $code eq -255
    let down_hot = out[10]
  end
end

* the temperature sweeps must reach the devices
let vth_shift_mv = 1e3*(vth_cold - vth_room)
print vth_shift_mv
let output_zero_room_uv = 1e6*zero_room
let output_zero_cold_uv = 1e6*zero_cold
let output_zero_hot_uv = 1e6*zero_hot
let output_up_room_uv = 1e6*up_room
let output_up_cold_uv = 1e6*up_cold
let output_up_hot_uv = 1e6*up_hot
let output_down_room_uv = 1e6*down_room
let output_down_cold_uv = 1e6*down_cold
let output_down_hot_uv = 1e6*down_hot
print output_zero_room_uv output_zero_cold_uv output_zero_hot_uv
print output_up_room_uv output_up_cold_uv output_up_hot_uv
print output_down_room_uv output_down_cold_uv output_down_hot_uv
.endc
