Best trim code of the system run by a DC search, at the corner's temperature
.include cells/lowpass.spice
.include benches/system_circuit.spice

* reset levels of the logic, which is left out because its co-simulation runs once a process
Vtest_mode test_mode 0 0
Vx1_reset x1_reset 0 0
Vstrobe strobe 0 0
Vhalf_step half_step 0 0
Vsign sign 0 0
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0
Vcode6 code6 0 0
Vcode7 code7 0 0
Rcmp_load cmp 0 1meg

.control
let supply = @vsupply[dc]
let code = 0
let magnitude = 0
let level = 0
let bit = 0
let out = 0
let low = -256
let high = 256
let out_low = -1
let out_high = 1
let best = 0

op
let witness_delvto_uv = 1e6*@n.xdut.xcore.xota3.xcore.xm1.nsg13_lv_nmos[delvto]
print witness_delvto_uv
let vos_code0_uv = 1e6*(v(outp) - v(outn))
print vos_code0_uv

* lowest code whose output offset is not negative, by bisection
while high - low gt 1
  let code = floor((low + high)/2)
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
  echo "trial $&code $&out"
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
.endc
