* The filter's model with the source, ADC load and logic levels of the transistor fixture
.include benches/sources.spice
.include benches/code_sources.spice

Ndut vdd 0 inp inn outp outn vcm vref test_mode x1_reset strobe half_step sign
+ code0 code1 code2 code3 code4 code5 code6 code7 cmp filter_model
