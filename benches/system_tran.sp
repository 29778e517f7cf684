Whole job: start-up, trim search with the logic, then a two-tone input in normal mode
.include cells/lowpass.spice
.include benches/trim_logic.spice
.include benches/system_circuit.spice

Xlogic vdd 0 clk rst_n trim_start cmp test_mode x1_reset strobe half_step trim_done
+ sign code0 code1 code2 code3 code4 code5 code6 code7 trim_logic

.control
let supply = @vsupply[dc]
let searched = 0
let bit = 0
save v(outp) v(outn) v(differential) v(xdut.x1p) v(xdut.x1n) v(strobe) v(trim_done) v(sign) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(cmp)
* The co-simulation runs once a process, so no operating point may come before the transient.
tran 200n 6.4m 0 2u
let witness_delvto_uv = 1e6*@n.xdut.xcore.xota3.xcore.xm1.nsg13_lv_nmos[delvto]
print witness_delvto_uv
meas tran done_time when v(trim_done)=0.6 rise=1
let search_ms = done_time*1e3
print search_ms

* searched code, read back after the search
meas tran sign_level find v(sign) at=6.3m
let bit = 0
while bit lt 8
  meas tran bit_level find v(code$&bit) at=6.3m
  let searched = searched + 2^bit*(bit_level gt 0.5*supply)
  let bit = bit + 1
end
if sign_level gt 0.5*supply
  let searched = -searched
end
print searched

* x1 just before the first strobe, which the test gain refers to the offset at code 0
meas tran strobe_time when v(strobe)=0.6 rise=1
let before_strobe = strobe_time - 0.5u
let x1 = v(xdut.x1p) - v(xdut.x1n)
meas tran x1_at_strobe find x1 at=$&before_strobe
let x1_at_strobe_mv = 1e3*x1_at_strobe
print x1_at_strobe_mv

let output = v(outp) - v(outn)
let input = v(differential)
wrdata tones.txt output input

* x1 and the code in force through the search, for the datasheet's plot
let magnitude = (v(code0) gt 0.5*supply) + 2*(v(code1) gt 0.5*supply) + 4*(v(code2) gt 0.5*supply) + 8*(v(code3) gt 0.5*supply)
let magnitude = magnitude + 16*(v(code4) gt 0.5*supply) + 32*(v(code5) gt 0.5*supply) + 64*(v(code6) gt 0.5*supply) + 128*(v(code7) gt 0.5*supply)
let code_in_force = (1 - 2*(v(sign) gt 0.5*supply))*magnitude
wrdata search.txt x1 code_in_force
.endc
