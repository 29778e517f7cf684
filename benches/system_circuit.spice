* The filter in its application: tester, source, ADC load. The logic nets are driven by the deck.

* supply ramp, 10 us
Vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* tester: reset, 25 kHz clock with 100 ns edges, start pulse, each through 1 kohm
Vreset_source reset_source 0 dc 0 pwl(0 0 30u 0 30.1u {vdd})
Rreset reset_source rst_n 1k
Vclock_source clock_source 0 dc 0 pulse(0 {vdd} 20u 100n 100n 19.9u 40u)
Rclock clock_source clk 1k
* The start rises after the logic has left reset and seen it low, as the ports table asks.
Vstart_source start_source 0 dc 0 pwl(0 0 150u 0 150.1u {vdd} 350u {vdd} 350.1u 0)
Rstart start_source trim_start 1k
Vreference reference_source 0 0.2
Rreference reference_source vref 1k

* two tones of 50 mV, switched on after the search, through 1 kohm a side
Vtone_low tone_low 0 dc 0 sin(0 50m 10k 6.1m)
Vtone_high differential tone_low dc 0 sin(0 50m 1meg 6.1m)
Bsource_p source_p 0 V = v(vcm) + 0.5*v(differential)
Bsource_n source_n 0 V = v(vcm) - 0.5*v(differential)
Rsource_p source_p inp 1k
Rsource_n source_n inn 1k

* ADC input buffer
Cadc_p outp 0 0.2p
Cadc_n outn 0 0.2p
Cadc_cm vcm 0 0.5p

* A dummy source whose edges put time points every 25 ns in the tone window, so the
* 1 MHz tone is sampled densely there and nowhere else.
Vtick tick 0 dc 0 pulse(0 1 6.1m 25n 25n 0 50n)
Rtick tick 0 1k

Xdut vdd 0 inp inn outp outn vcm vref test_mode x1_reset strobe half_step sign
+ code0 code1 code2 code3 code4 code5 code6 code7 cmp lowpass
