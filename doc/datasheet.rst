Datasheet
=========

The filter is a second-order Butterworth low-pass with a 100 kHz corner for the input of a
microcontroller's ADC. Its input-referred offset is trimmed once in production with a
sign-plus-8-bit code that the built-in search finds in test mode, and the code is read back on
pins. After power-up the microcontroller loads its stored code through ``code_in`` and
``code_load``. The IP has three views. The transistor view simulates the extracted layout of the
input OTA with its trim generator and the schematics of the other blocks with estimated wire
loads and junction areas. The Verilog-A model ``model/lowpass.va`` has the same pins and serves
runs that are too long for transistors. Its parameters come from the model bench's block runs at
the corner, and the file's own defaults are not fitted to any corner. The trim controller is
RTL, taken through the kit's OpenROAD flow by ``flow/run.py``.

Block diagram
-------------

::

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

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - input
     - differential input, common mode from vcm - 30 mV to vcm + 100 mV
   * - outp, outn
     - output
     - differential output to the ADC's input buffer (0.2 pF a side), common mode vcm
   * - vcm
     - output
     - mid-supply reference for the source and the ADC, from an rppd divider
   * - vref
     - input
     - DAC reference, 0.200 V from the tester during the trim, and held at its trim value
       within 0.3 % in operation. It drives a gate only.
   * - clk
     - input
     - clock of the search and the code load, 25 kHz from the tester. The logic acts on its
       rising edge.
   * - rst_n
     - input
     - asynchronous reset to code zero and normal mode. Its release passes two flops on clk, so
       the logic leaves reset at the second rising edge of clk after rst_n rises, or the third if
       it rises just before an edge. Every reset clears the code, so a load must follow it.
   * - trim_start
     - input
     - a rising edge starts a search through a two-flop synchroniser, at the third rising edge
       of clk after it or the fourth if it rises just before an edge. A level held high through
       reset starts none. A start detected during a search, up to the edge at which trim_done
       rises, is ignored. A start detected at the same edge as a load starts the search, and the
       load is ignored.
   * - code_in[8:0]
     - input
     - code to load, bit 8 the sign and bits 7 to 0 the magnitude, as trim_sign and
       trim_code. It must be steady from the rise of code_load until its fall.
   * - code_load
     - input
     - a rising edge loads code_in through a two-flop synchroniser. The code is in force from
       the third rising edge of clk after code_load rises, or the fourth if it rises just before
       an edge, counted from the edge at which the logic leaves reset. code_load must stay high
       over five rising edges, so that code_in is still steady one edge after the load, and low
       over three between loads. A load detected during a search, up to the edge at which
       trim_done rises, is ignored.
   * - trim_done
     - output
     - high from the end of a search until the next start, load or reset, so it marks a
       searched code. A load leaves it low.
   * - trim_sign
     - output
     - sign of the code in force, searched or loaded, for read-back
   * - trim_code[7:0]
     - output
     - magnitude of the code in force, searched or loaded, for read-back

Only rst_n acts without clk, and it must stay low for at least one period of clk. The code in
force holds while clk stands still at either level, and a load or start made then takes effect
only once rising edges come, counted as above. A pulse of code_load that rises and falls while
clk stands still is lost. After power-up the product raises code_load with code_in steady before
rst_n rises, and supplies at least seven rising edges of clk after rst_n rises before it lets
code_load fall. Up to three release the reset, up to four take the load, and code_in holds over
one more. Every later reset clears the code in the same way, so the product keeps code_load high
with code_in at the stored code while it runs, and a reset is then followed by the load within
seven edges of clk. A glitch on code_load then loads the same code again. A load after a search
replaces the searched code and leaves the filter in normal mode with the half step off.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply vdd
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 105 C
   * - input common mode
     - vcm - 30 mV to vcm + 100 mV, from a source of 1 kohm a side
   * - input signal
     - up to 100 mV peak differential, as in the system bench (two tones of 50 mV). At 200 mV
       peak differential the output clips at tt and ss_cold, in a run of a 10 kHz sine that no
       bench of the project repeats.
   * - load
     - the ADC's input buffer, 0.2 pF a side
   * - vref
     - 0.200 V during the trim, held at its trim value within 0.3 % in operation
   * - clk
     - 25 kHz during a search. A code load may use a clock of up to 10 MHz, at which the flow
       times the logic.
   * - logic pins
     - full swing between vss and vdd, as the kit's standard cells that drive and take them

Operation
---------

After reset the filter runs in normal mode with code zero. A rising edge on ``trim_start``
starts the search. The controller switches the filter into test mode, where OTA1's inputs see the
filter output and OTA2's inputs sit at vcm, so x1 integrates the net offset. Each of the nine
decisions takes 16 clock cycles: x1 is shorted for 2 cycles, integrates for 13 and the latch is
strobed in the last. The first decision sets the sign, the next eight set the magnitude from the
MSB down, with half a DAC unit opposing the code so that the search rounds to the nearest code.
The search ends 147 cycles after the start edge (5.9 ms at 25 kHz), when ``trim_done`` rises and
the filter returns to normal mode with the code held.

The trim voltage is proportional to vref, so vref must stay at its trim value in operation. A
1 % error of vref moves the offset by 1 % of the trim voltage, up to about 155 uV at full code.

Trim
----

The two DACs of the input OTA push their current into taps one resistor unit above the tail
node, so a step is a DAC unit's current times one rppd unit. The reference current is vref over
34 of the same units, and it flows through 98 DAC units, so a step is vref / (34 x 98), 60 uV at
vref = 0.200 V, whatever the sheet resistance and its temperature. The input devices sit in
isolated p-wells tied to their sources, so the pair's slope factor does not scale the trim. Their
drains stay on the fold nodes while the trim steps the sources, and that pull of the drain on
VGS makes the trim reach the input about 1.5 to 2 % larger than the step, more at 105 C, which is
what remains of its temperature coefficient.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - step, nominal
     - 60.0 uV at vref = 0.200 V
     - design value
   * - full code
     - 15.4 to 15.7 mV
     - ``trim_range_*`` and ``trim_full_mv``, CI run of the README
   * - change of the trim voltage at full code, 27 C to -40 C
     - 46 to 67 ppm/K
     - ``trim_tc_cold_ppm``, CI run of the README, twelve samples
   * - change of the trim voltage at full code, 27 C to 105 C
     - 49 to 82 ppm/K
     - ``trim_tc_hot_ppm``, CI run of the README, twelve samples

Results
-------

Each figure names its view and its run. The view is extracted where the transistors simulate the
extracted input OTA with the other blocks as schematics, model where the Verilog-A model runs
alone, RTL for the controller in Icarus and routed for the flow's netlist. The CI run is that of
the README, a clean clone of commit ``69bd129``. Its figures are the worst over the three corners
and, where a row has them, its fixed-seed mismatch samples.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - view
     - run
   * - corner frequency
     - 75.3 kHz at ss_cold, 91.2 at tt, 111.4 at ff_hot
     - extracted
     - ``ac``, CI run
   * - gain at 1 kHz
     - -0.143 to -0.082 dB
     - extracted
     - ``ac``, CI run
   * - 1 MHz tone against 10 kHz tone after the search, tt
     - 42.8 dB
     - extracted
     - ``system``, CI run
   * - output noise from 10 Hz to 1 MHz, tt, an estimate from .noise
     - 60.1 uV rms
     - extracted
     - ``noise``, CI run
   * - supply current, tt
     - 48.3 uA
     - extracted
     - ``supply``, CI run
   * - DC gain of the input OTA in place
     - 57.1 to 62.8 dB
     - extracted
     - ``ota``, CI run
   * - offset after a 27 C trim, worst over -40 to 105 C
     - at most 152 uV, eight samples a corner
     - extracted
     - ``offset``, CI run
   * - drift after trim
     - at most 1.21 uV/C in CI's eight samples a corner, and 2.49 uV/C in 32 samples at
       ff_hot (Records), which misses the 2 uV/C stretch
     - extracted
     - ``offset``, CI run, and ``make record_offset_ff_hot``
   * - mean and largest trim step
     - 60.5 to 61.6 uV, largest 79.9 uV, four samples a corner
     - extracted
     - ``trim_sweep``, CI run
   * - searched code against the best code
     - within one step, three samples a corner
     - extracted
     - ``system``, CI run
   * - phase margin of the common-mode loops and of the reference loop
     - at least 62.9 deg and 51.5 deg
     - extracted
     - ``stability``, CI run
   * - bias start-up
     - at most 4.1 us
     - extracted
     - ``startup``, CI run
   * - corner frequency of the model against the transistors
     - 0.99 to 2.20 %
     - model and extracted
     - ``model``, CI run
   * - trim transfer of all 511 codes at -40, 27 and 105 C
     - range 15.4 to 15.7 mV each way, mean step 60.5 to 61.6 uV
     - model
     - ``make record_model_trim`` (Records, Model)
   * - share of 10,000 parts that meets 500 uV and 3.5 uV/C after trim, tt
     - 100 %, worst 216 uV and 2.84 uV/C at the best code
     - model
     - ``make record_model_parts`` (Records, Model)
   * - search, load, reset and stopped-clock benches, and unknown outputs after reset
     - 0 failures, 0 unknown outputs
     - RTL
     - ``logic``, CI run
   * - worst setup and hold slack at the slow and fast corners with 5 % derate, 10 MHz
     - 78.2 ns and 0.129 ns
     - routed
     - ``flow``, CI run
   * - detailed-route violations
     - 0
     - routed
     - ``flow``, CI run

Curves
------

The three plots below are written by ``scripts/plots.py`` from the runs of ``make plots``, at
typical without mismatch except where a corner is named. The frequency response is the
``model`` bench at each corner, with the transistors solid and the model dashed.

.. image:: frequency_response.png
   :width: 80 %

The trim transfer is the ``trim_sweep`` bench at tt with the temperature set to -40, 27 and
105 C, referred to the input. The right-hand plot is the change from 27 C.

.. image:: trim_transfer.png
   :width: 80 %

The search is the ``system`` bench at tt. x1 is reset for two cycles before each decision and
integrates the net offset at the code in force, and the search ends at 6.02 ms with the code
held, after which the two-tone input passes.

.. image:: search.png
   :width: 80 %

Layout
------

Only the input OTA with its trim generator (``ota_trim``) is drawn. The DAC array holds both
DACs' units in rows of 8 or 16 with their cascodes. Bits 0 to 4 sit in its middle rows, the
reference diode in seven rows beside them and bits 5 to 7 spread about the centre, with dummies
at every row end and a row of dummies at its top and bottom. The R_S halves and R_REF share one row of the rppd unit, interleaved, and the input
pair is drawn in common centroid, each device in its own isolated p-well. The steering logic
runs on its own tracks and spines behind grounded ones.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - area of ota_trim
     - 266,074 um2
     - ``signoff run signoff/ota_trim.toml``, CI run of the README
   * - devices in the extraction
     - 239 MOS after merging parallel fingers, 170 rppd
     - ``make extracted``

.. image:: ota_trim_layout.png
   :width: 60 %

The picture is drawn by ``make plot`` from ``make layout`` and shows the devices, Metal1 to
Metal3 and the two MIM capacitors.

Limits
------

The limits are the specification's and are not repeated here. Every row of the filter is met in
the CI run above. ``signoff/pending`` holds one row, the input OTA's gain in the drawn block's own
configuration, which signoff keeps open because the block's bench uses undrawn cells. Its reason
starts with 'tool:' and gives the figures.
