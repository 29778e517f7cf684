Filter response in normal mode
.include benches/fixture.spice

.control
ac dec 40 10 10meg
let response = db(v(outp) - v(outn))
wrdata ac_response.txt response
meas ac gain_db find response at=1e3
let corner_level = gain_db - 3.0103
meas ac corner_hz when response=$&corner_level fall=1
let fc_khz = corner_hz/1e3
print fc_khz
meas ac gain_1mhz_db find response at=1e6
let rejection_1mhz_db = gain_db - gain_1mhz_db
print rejection_1mhz_db

* DC gain of the biquad, G1/G3 (the OTAs' finite gain leaves an error near 2/A)
let magnitude = mag(v(outp) - v(outn))
meas ac gain_10hz find magnitude at=10
let g1_over_g3 = gain_10hz
print g1_over_g3
.endc
