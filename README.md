# Trimmed gm-C anti-alias low-pass filter

This IP is a second-order Butterworth gm-C low-pass filter with a 100 kHz corner that sits in
front of a microcontroller's ADC. It is built on IHP SG13G2 from sg13_lv transistors, rppd
resistors and cap_cmim capacitors, and runs from 1.08 to 1.32 V over -40 to 105 C. Its
input-referred offset is trimmed once in production by a sign-plus-8-bit code that a built-in
binary search finds in test mode.

```
            test_mode                 x1p/x1n (C1 = 16 pF)         outp/outn (C2 = 8 pF)
 inp/inn --o/ o--+--> [ OTA1 + trim DACs ] --+-o/ o-> [ OTA2 ] -----+--+--> ADC buffer
                 |                           |  (vcm in test mode)  |  |
 outp/outn -o/ o-+                           +<---- [ OTA3 ] <------+  |
 (test mode)                                 |                      |  |
                          x1 reset switch ---+           [ OTA4 ] <-+--+
                                             |
                                             +--> [ StrongARM latch ] --> cmp --> [ trim_ctrl ]
   vref --> [ reference loop, vref across R_REF ] --> DAC currents          --> sign, code[7:0]
   [ constant-gm bias + start-up ] --> OTA tails and biases     [ vcm divider ] --> vcm
```

Four folded-cascode OTAs with their own common-mode feedback form a two-integrator loop. Each
input device sits in its own isolated p-well tied to its source. OTA1 carries the
constant-resistance tail offset generator: two cascoded 8-bit PMOS current DACs push current into
taps one resistor unit above the tail node of its split rppd tail resistor, so the trim voltage
is vref times a ratio of like resistor units and a count of DAC units. The DAC that does not
carry the code sets the sink that takes the DAC current out of the tail again. The design is
described in `doc/design_review.rst` (findings of the reviews and where each is checked),
`doc/design_notes.rst` (failures met and their fixes), `doc/records.rst` (runs too long for CI)
and `doc/datasheet.rst` (ports and figures).

| file | block |
|---|---|
| `cells/bias.spice` | constant-gm bias with start-up, OTA tails and biases, vcm divider |
| `cells/ota.spice` | folded-cascode OTA with CMFB (OTA2, OTA3, OTA4) |
| `cells/ota_trim.spice` | OTA1 with the trim DACs, their steering cells, the M sink and the reference loop |
| `cells/sw_test.spice` | input, test-mode and x1 reset switches |
| `cells/latch.spice` | StrongARM comparator with a set-reset latch |
| `cells/lowpass.spice` | top level with the integrating capacitors and the kit buffers |
| `rtl/trim_ctrl.sv` | trim search, sequencing and code load |
| `model/lowpass.va` | Verilog-A model of the filter with the same pins |
| `flow/` | the trim logic through the kit's stock OpenROAD flow |

The input OTA with its trim generator is drawn from the kit's PCells by `layout/ota_trim.py`
(`make layout`), with the input pair in common centroid, the R_S halves and R_REF interleaved
from one rppd unit with dummies, and each DAC bit spread over one array of units with dummy
rows at its edges. `make extracted` runs Magic's extraction through `signoff extract` and merges
each row's parallel fingers into one device (`layout/merge_parallel.py`), and every filter bench
simulates that netlist in place of the schematic of `ota_trim`. `make rules` measures two of the
kit's rules with a script of our own besides the kit's DRC, the substrate tie distance of
latch-up rule LU.b and the spacing beside wide metal (`layout/rules.py`), and `make plot` draws
`doc/ota_trim_layout.png`. The other blocks are schematics with estimated wire loads.

## Results

The figures come from one run of `.ci/run` on a clean clone of commit `69bd129`, which took
1608 s. Its `signoff run signoff/lowpass.toml` ended `SIGNOFF PASS`, with all 26 rows met in a
spec check of 1554 s and the three planted faults of the circuits and the logic caught, and the
figures were copied from that run's `spec/table.md`. Every analog figure simulates the extracted
layout of `ota_trim` with the schematics of the other blocks, which carry estimated wire loads.
signoff prints such a row as met on the schematic, because those blocks are not drawn. Mismatch
rows take the worst of their fixed-seed samples at each corner. Runs with more samples, at the
crossings of the specification's ranges and with the model are in `doc/records.rst`.

| row | limit | worst | at |
|---|---|---|---|
| offset_after_trim | at most 500 uV | 152 uV | ss_cold, sample 5 of 8 |
| offset_drift | at most 3.5 uV/C | 1.21 uV/C | ff_hot, sample 5 of 8 |
| offset_drift_stretch | at most 2 uV/C | 1.21 uV/C in CI, missed in the 32-sample record at ff_hot (2.49 uV/C) | ff_hot, sample 5 of 8 |
| trim_range_down | at least 10 mV | 15.4 mV | ss_cold, sample 2 of 4 |
| trim_range_up | at least 10 mV | 15.4 mV | ss_cold, sample 3 of 4 |
| trim_step_mean | at most 80 uV | 61.6 uV | ff_hot, sample 1 of 4 |
| trim_step_max | at most 120 uV | 79.9 uV | ss_cold, sample 2 of 4 |
| trim_search | at most 1 step | 1 step | ff_hot, sample 1 of 3 |
| corner_frequency | 65 to 135 kHz | 75.3 kHz (111.4 at ff_hot) | ss_cold |
| passband_gain | -1 to 1 dB | -0.143 dB | ss_cold |
| alias_rejection_tt | at least 35 dB | 42.8 dB | tt |
| output_noise | at most 150 uV rms | 60.1 uV rms | tt |
| supply_current | at most 160 uA | 48.3 uA | tt |
| input_ota_gain | at least 50 dB | 57.1 dB | ff_hot |
| cmfb_phase_margin | at least 45 deg | 62.9 deg | ff_hot |
| dac_reference_phase_margin | at least 45 deg | 51.5 deg | ff_hot |
| bias_startup | at most 100 us | 4.1 us | ss_cold |
| model_agreement | at most 5 % | 2.20 % (0.99 at ss_cold) | ff_hot |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 and 0 | Icarus, RTL |
| logic_setup_slack | at least 0 ns | 78.2 ns | routed, slow and fast at 10 MHz |
| logic_hold_slack | at least 0 ns | 0.129 ns | routed, slow and fast |
| logic_route | no violation | 0 | routed |

Rows of our own, at the specification's limits or on our own checks:

| row | limit | worst | at |
|---|---|---|---|
| offset_after_trim_range_edge | at most 500 uV | 133 uV | ss_cold, input held at -10 mV |
| offset_drift_range_edge | at most 3.5 uV/C | 0.79 uV/C | ss_cold, input held at -10 mV |
| trim_step_dc_agreement | at most 2 uV | 1.16 uV | ss_cold, sample 3 of 4 |
| input_ota_gain_fast_hot_low_supply | at least 50 dB | 51.9 dB | ff, 105 C, 1.08 V |

In the trim sweeps of that run the trim voltage at full code moves by 46 to 67 ppm/K from 27 C to
-40 C and by 49 to 82 ppm/K from 27 C to 105 C (`trim_tc_cold_ppm` and `trim_tc_hot_ppm`, twelve
samples over the three corners).

The same CI run's `signoff run signoff/ota_trim.toml` ended `SIGNOFF OPEN`. The drawn block
passed DRC, LVS and the check of its extraction, its planted layout fault failed LVS as it must,
and its area is 266,074 um2. Its `ota` bench, the same deck as the filter's, holds the input OTA
in place with the bias block, OTA2, OTA3, OTA4 and the latch as transistors, and gave 57.1 to
62.8 dB over the three corners. The row stays open in
`signoff/pending` with a reason that starts with 'tool:', because signoff holds an analog row as
met on the schematic while any cell of its bench is undrawn.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine and not
part of this repository. It runs every bench at the corners of the specification and holds each
figure to its limit. Only a run whose last line is `SIGNOFF PASS` is signed off. While any row
or part stands in `signoff/pending`, a run ends `SIGNOFF OPEN` at best. `signoff/lowpass.toml`
holds every row of the filter, and `signoff/ota_trim.toml` the drawn input OTA: its DRC, LVS,
extraction, its gain in place and a planted layout fault that LVS must catch. signoff takes no
bench that simulates nothing, so the rule script runs in CI through `make rules`, and a violation
fails CI. The layout and its checks also need KLayout with its Python module, Magic and Netgen,
the model needs OpenVAF, and the flow bench needs Yosys and OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`.

## Use

On a fresh machine with the tools and the PDK installed, the main job (the whole filter with
its trim search and a two-tone input, at the typical corner) runs with

    make system

and the tests with

    make test

`.ci/run` installs what it needs, runs the tests and then `signoff run` on each configuration
in `signoff/`. `make BENCH CORNER=ss_cold` runs one bench at one corner, `make model` builds the
Verilog-A model and `make flow` runs the trim logic through the OpenROAD flow alone. `make
records`, `make crossings` and `make model_records` run the mismatch records, the crossings of
the specification's ranges and the records of the model, which are too long for CI, and write
their tables into `doc/records/`. `make plots` and `make plot` draw the datasheet's curves and the
layout's picture.
