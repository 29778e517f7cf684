Offset after a trim at 27 C, held over -40 to 105 C
.include benches/fixture.spice

.control
* vectors made before the first analysis live in the constant plot and survive later ones
let code = 0
let out = 0
let best = 0
let vos = 0
let slope = 0
let vos_uv = 0
let vos_max = 0
let drift = 0
let low = -256
let high = 256
let out_low = -1
let out_high = 1
let vth_room = 0
let vth_cold = 0
let vos_end = 0
let vos_end_uv = 0
let points = 0
let held = @vdiff[dc]
let low_input = held - 1m
let high_input = held + 1m
option temp=27

* trim: lowest code whose output offset is not negative, by bisection
while high - low gt 1
  let code = floor((low + high)/2)
  alter vcode dc = $&code
  op
  let out = v(outp) - v(outn)
  if out ge 0
    let high = code
    let out_high = out
  else
    let low = code
    let out_low = out
  end
end
let best = high
if high gt 255
  let best = 255
end
if low gt -256
  if high lt 256
    if abs(out_low) lt abs(out_high)
      let best = low
    end
  end
end
print best

* The search may end one step away, so the neighbours count too. Each is swept in
* temperature from 27 C to each end with the input 1 mV below, at and above the held input,
* so every point starts from a converged one: operating points from scratch at -40 C failed
* now and then. The held input is part of the offset, which stands in for a part whose own
* offset is that large. The option temp before each sweep only names its far end in the log.
let vth_room = @n.xdut.xcore.xota3.xcore.xm1.nsg13_lv_nmos[vth]
foreach neighbour 0 -1 1
  let code = best + $neighbour
  if abs(code) le 255
    alter vcode dc = $&code
    foreach side -40 105
      option temp=$side
      if $side lt 0
        dc vdiff $&low_input $&high_input 1m temp 27 -40 -6.7
        let vth_cold = @n.xdut.xcore.xota3.xcore.xm1.nsg13_lv_nmos[vth]
      else
        dc vdiff $&low_input $&high_input 1m temp 27 105 7.8
      end
      let out = v(outp) - v(outn)
      let points = length(out)
      if points ne 33
        echo "ERROR: the temperature sweep holds $&points points, not 33"
        quit 1
      end
      let vos = out[1]/((out[2] - out[0])/2m)
      let vos_end = out[31]/((out[32] - out[30])/2m)
      let vos_uv = vos*1e6
      let vos_end_uv = vos_end*1e6
      echo "offset at code $&code: $&vos_uv uV at 27 C, $&vos_end_uv uV at $side C"
      let vos_max = vos_max + (abs(vos) - vos_max)*(abs(vos) gt vos_max)
      let vos_max = vos_max + (abs(vos_end) - vos_max)*(abs(vos_end) gt vos_max)
      if $neighbour eq 0
        if $side lt 0
          let slope = abs(vos_end - vos)/67
        else
          let slope = abs(vos_end - vos)/78
        end
        let drift = drift + (slope - drift)*(slope gt drift)
      end
    end
  end
end

* the temperature sweeps must reach the devices
let vth_shift_mv = 1e3*(vth_cold - vth_room)
print vth_shift_mv
let vos_max_uv = vos_max*1e6
let drift_uv_per_c = drift*1e6
print vos_max_uv drift_uv_per_c
.endc
