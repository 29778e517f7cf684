Filter output noise in normal mode
.include benches/fixture.spice

* a lone unit of the tail resistor, and the bench's temperature
Iwitness 0 witness dc 0 ac 0
XRwitness witness 0 0 rppd w=1.5u l=16.875u b=0
Btemperature temperature 0 V = temper

.control
let resistor_ohm = 0
let kelvin = 0
noise v(outp, outn) vdiff dec 20 10 1meg
setplot noise2
let out_uv = onoise_total*1e6
print out_uv

* the lone unit's density at 10 kHz against 4kTR; with no DC current it has no 1/f part
alter iwitness acmag = 1
ac lin 1 10k 10k
let resistor_ohm = mag(v(witness))
op
let kelvin = 273.15 + v(temperature)
noise v(witness) iwitness dec 1 10k 10k
let resistor_noise_nv = 1e9*onoise_spectrum
let resistor_4ktr_nv = 1e9*sqrt(4*1.380649e-23*kelvin*resistor_ohm)
print resistor_ohm resistor_noise_nv resistor_4ktr_nv
.endc
