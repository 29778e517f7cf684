Design notes
============

Failures met while building the filter, each with its cause and the fix.

Kit buffers wired backwards
   The logic outputs reached the analog blocks through ``sg13g2_buf_1`` instances whose first two
   nodes were written input first. The kit's buffer lists its output ``X`` first, so each buffer
   drove back into the logic and the code read 255 with outputs near 0.67 V. We swapped the nodes
   of every buffer in the top level.

Array literal rejected by Icarus 12
   The logic bench assigned an unpacked array literal inside an automatic task, which Icarus 12
   does not support. The variants of each case are now returned by functions with a ``case``
   statement, and both benches run under Icarus 12 and 13.

Start-up pull-up held the bias core off balance
   The first start-up device, a 0.5u/50u PMOS with its gate on vss, drew 0.33 uA into the core
   long after start-up, far more than a hand estimate of so long a device gives on this kit.
   Its gate now sits on vcm and a stronger pull-down copy of the core (20u/2u) shuts it off, so
   it draws 10 to 70 nA.

Tail sinks ran at 4.5 times the reference at ff_hot
   The reference diode of the tail sinks had its gate and drain at about 30 mV, near kT/q, so
   it never saturated and the mirror ratio failed. Its drain now sits a PTAT resistor drop above
   its gate, and the tails are 2.93 to 3.37 times ibias across the corners.

Latch hysteresis from a NAND output latch
   The set-reset latch of NAND gates loaded the StrongARM outputs by an amount that depended on
   its state, which gave several mV of offset, and +1 mV was decided wrong at tt. Skewed
   inverters now buffer the comparator outputs into a NOR latch.

Latch flipped at the falling clock edge in long time steps
   With a transient maximum step of 50 ns or more the simulated latch flipped its output when
   the clock fell. At 20 ns and below it holds. This is a time-step artefact of the simulation,
   so any transient that strobes the latch limits its step near the strobe edges.

Common mode of x1 at 0.18 V at ff_hot
   The tail sinks of the bias block ran in deep weak inversion, with their gate only 29 mV above
   vss at ff_hot, and their current followed the tail node. With M between 0.25 and 0.45 V the
   tails came out 3.4 to 4 times ibias, while the folding sources of each OTA are set from
   ibias. The common-mode part of the folding current could not make up the difference, so x1
   fell to 0.18 V at ff_hot and sat 55 mV low at tt. The tails and their reference are now
   narrower units with 60 mV of rppd degeneration, so the ratio holds at 3.0 to 3.1 over the
   corners and the common mode of x1 and of the output is within 30 mV of vcm.

Output cascode at the edge of saturation at ff_hot
   With the PMOS cascode bias 0.23 V below the folding bias, the output cascodes kept only
   4 mV above VDSAT at ff_hot and the input OTA's gain in place fell to 49.3 dB. The bias
   resistor now drops 0.18 V, which splits the headroom between the folding source and the
   cascode, and the gain there is 53.3 dB.

Comparisons read as redirection in control scripts
   ngspice reads ``<`` and ``>`` in a ``let`` or ``if`` of a control block as file redirection,
   so a bisection silently compared nothing. The control blocks use ``lt``, ``gt``, ``le`` and
   ``ge``.

Co-simulation runs once a process
   An operating point before the transient started the Icarus image, and the transient could
   not start it again, so the logic stayed silent. The DC search for the best code now runs in
   a process of its own with the logic's reset levels in place of the logic, and the transient
   runs without an operating point before it. Both print one device's threshold shift to show
   that they drew the same mismatch.

Gmin stepping at every code of a DC sweep
   The kit's models have no Newton limiting, so each change of the code, which swings the
   buffers and the DAC switches from rail to rail, fell back to gmin stepping and took about
   2 s. A sweep of 511 codes took 17 minutes. The trim sweep therefore steps through the codes in
   a transient and checks the staircase against operating points (see the staircase note below).
   A ramp of the code through smooth logic levels, and a staircase with 100 ns edges, both
   stopped with a time step too small after a few tens of codes. A staircase with 1 ns edges, as
   fast as the logic's own, runs through.

Offset drift from resistor mismatch under a PTAT bias
   With rppd degeneration units of 0.5 um by 90 to 180 um, the drift after trim reached 3.6 uV/C
   at tt and 4.7 uV/C at ff_hot in eight mismatch samples (offset bench). A gate offset of 1 mV
   put on each matched device of OTA3 in turn moved the drift by less than 0.1 uV/C, so threshold
   mismatch was not the cause. The pair current imbalance of OTA3 changed by 25 % from 27 C to
   105 C, as the PTAT bias does. The mismatch of the degeneration resistors (about 0.3 % for
   such a pair) makes a current error proportional to the bias, and the resistor-set
   transconductance refers it to the input unchanged, so that part of the offset is PTAT. We
   made R_S, the folding and sink resistors three times wider and longer (nine times the area)
   and R_REF of the same new unit. The worst drift of eight samples fell to 1.4 uV/C at tt and
   1.7 uV/C at ff_hot.

Largest trim step at the MSB at ff_hot
   The sweep of one of four mismatch samples at ff_hot had a step of 127 uV at 127 to 128 and
   9 uV at -128 to -127, both DACs' MSB too heavy by about 0.9 LSB. Each bit was one kit device
   with m = 2^k, and the kit draws one width error for all copies of an instance, so the MSB
   carried 128 times one unit's width error. The units are drawn apart in the array, so bits 5
   to 7 are now instances of 16 units each.

Operating points from scratch failed at -40 C
   In one mismatch sample at ff_hot an operating point at -40 C failed with gmin stepping,
   source stepping and the transient fallback, and the run was lost. The offset and trim sweep
   benches now reach each end of the temperature range by a DC sweep of the temperature from
   27 C, so every point starts from a converged one.

Time of one system run at ss_cold
   One ss_cold run of the ``system`` bench on the schematic took 5.6 minutes, 1.1 for the DC
   search and 4.5 for the transient, while the machine ran about twelve other simulations on its
   eight cores. The extracted block has not been timed because ota_trim is not drawn yet.

Operating point of the stability bench
   At tt and ss_cold the stability bench's operating point converged only by ngspice's transient
   fallback. The bench included the sources but not the code lines, so the sign and code inputs
   of the kit buffers floated and only the transient could settle them. The bench now includes
   the code sources like every other filter bench, and its operating point converges by dynamic
   gmin stepping at every corner.

Trim voltage drifted with temperature
   The trim voltage at full code rose 4.1 % from 27 C to 105 C and fell 1.2 % to -40 C (tt), so a
   part trimmed near the edge of the range drifted up to 8.8 uV/C from the trim alone. Three
   causes added up. The 1.28 nA DAC units lost 1 to 1.4 % of their current to the drain
   junctions of the unit and its cascode at 105 C. The one-stage reference amplifier left the
   reference node 0.3 to 1 % below vref, and that error moved by 0.3 to 0.5 %. The NMOS pair had
   its body on vss, so the source step reached the input multiplied by the slope factor n, which
   moved by 1 to 1.4 %. We now feed the DACs into a tap one resistor unit above M, so a unit
   carries 20.2 nA for the same 60 uV step, and R_REF is 34 of those units. An off copy of the 98
   reference cascodes takes the cascodes' junction leakage from the reference branch. The
   reference amplifier has a second stage, which leaves the node within 0.02 % of vref. Each
   input device sits in its own isolated p-well tied to its source. What remains is the pull of
   the drain on VGS: the trim steps the sources while the drains stay on the fold nodes, and VGS
   at constant current moves by 1.5 to 2.5 % of VDS, more at 105 C where VDS is smaller. Input
   devices of L = 8 um rather than 4 um lowered that part by a fifth. The trim sweep prints the
   temperature coefficient at full code (``trim_tc_cold_ppm`` and ``trim_tc_hot_ppm``).

The kit's isolated-well diode stalled temperature sweeps
   With the kit's ``isolbox`` device on each input device's well, every DC sweep of the
   temperature at tt and ss_cold failed with a time step too small, and removing parts of its
   diode set only made it slower. Each well is now its estimated junction capacitance to vdd
   (``cparasitic``, 0.42 pF for a 44 by 14 um well). The kit's model gives the well about 1 pA of
   leakage at 105 C, which is left out.

Source-following cascode gates over-corrected
   To keep the input devices' VDS equal at the trim, we tied each output cascode's gate to its
   own side's tap, so the fold nodes followed the sources. The error moved to the folding
   sources' output conductance and changed sign (-1.3 % at 27 C), and its temperature
   coefficient to -40 C grew to 175 ppm/K. With the gates on the sources instead, the operating
   point needed the transient fallback. We dropped it and lengthened the input devices.

Staircase read before the filter settled
   The trim sweep read each code 9 us after its edge, when the filter's own step response is
   still 2.5 % above its final value (the second lobe of the Butterworth response decays with
   about 2.5 us). Every plateau carried the tails of the steps before it, so a step whose
   history differed, at the sign change or the large bits, was read 2 to 3 uV off its operating
   points. Each code is now held 20 us and read after 18 us, and every major transition (plus
   and minus 63/64, 127/128, 191/192 and the sign change) must agree with operating points within
   2 uV. Records with an operating point at every code put the worst of all 510 steps at
   0.86 uV (doc/records.rst).

Minimum steering switches starved the MSB at ss with low resistors
   At ss, -40 C and 1.08 V with the low resistor corner, the crossing run of the ``ac`` bench gave
   a passband gain of -0.59 dB and G1/G3 = 0.934. The idle DAC's MSB sends 2.9 uA to the M
   sink's diode through one minimum switch whose source sits near 0.4 V, where its gate keeps
   only 0.11 V over threshold. The switch saturated at 2.5 uA, the MSB's cascode fell out of
   saturation, and the sink took back less than the active DAC put in. The switches of bits 5,
   6 and 7 are now 0.6, 1.2 and 2.4 um wide.

The M sink ran short at ss_cold
   The M sink's output sits on M, 0.3 V at ss_cold and 0.5 V at ff_hot, while its diode's drain
   sits at its own gate. The drain's pull on VGS, as in the input pair, left the sink 1.7 % short
   at ss_cold and 1.5 % long at ff_hot, which moved OTA1's pair current by 4 % against OTA3's. A
   cascode does not fit under M at ss_cold, and longer devices with 0.12 V of degeneration cut
   the error only to 1.5 %. Each side is now a self-cascode, an 8 by 1 um device over a 2 by 8 um
   device on the same gate, so the lower device's VDS hardly follows M. OTA1's pair is within
   -1.9 % of OTA3's at ss_cold and +0.8 % at ff_hot, and G1/G3 within 0.7 %.

Devices outside the kit's model range
   The kit fits its MOS models for L of 0.13 to 10 um and fingers of 0.15 to 10 um. The DAC units,
   the reference diode and the bias stack were 16 um long, the start-up pull-up 50 um, and the
   input pair, the bias core and the reference follower had fingers of 20 to 40 um. The units
   became two 2 by 8 um devices in series, the pull-up five 10 um devices, and the wide devices
   10 um fingers. ``tests/test_model_range.py`` checks every cell. For the layout each DAC unit
   is now a single 2 by 8 um device, which halves the array at the cost of a unit sigma larger
   by the square root of two.

Input OTA gain at 105 C and 1.08 V with fast devices
   The crossing of ff, 105 C and 1.08 V gave the input OTA 41.5 dB in place. The resistor drops
   grow with the PTAT bias to 0.23 V over each folding source and 0.12 V under each sink, and the
   devices need 0.15 to 0.16 V each at 105 C, so the upper half of the folded cascode lacked
   about 15 mV with the output at vcm. The common-mode feedback ran out of range trying, and x1
   sat 137 mV below vcm with both cascodes in triode. Wider or shorter common-mode sources alone,
   and common-mode resistors of half or three quarters the length, left the gain at 44.1 to
   44.6 dB, and the shorter resistors cost 10 degrees of phase margin. The fix takes headroom
   from the folding branch. Its resistor now drops 0.15 V rather than 0.18 V, the folding
   sources are 8 um wide rather than 4 um and the output cascodes 16 um rather than 8 um, so
   both need less VSD, the NMOS cascode bias sits 40 mV lower to share the sinks' spare VDS, and
   the common-mode sources are 1 um long. With the devices later brought inside the kit's model
   range, and with the drawn core loaded by the next stage, the crossing gives 51.9 dB (row
   ``input_ota_gain_fast_hot_low_supply`` in the CI run of the README).

Layout script errors lost under KLayout
   Run as a macro with ``klayout -b -r``, the layout script stopped with a message when a device
   of the schematic was not drawn, but KLayout exited with 0 and make went on with the old GDS.
   The script now runs under python3 with the ``klayout`` module, where the exit reaches make.

Floating resistor bodies forced gmin stepping
   Magic leaves the body of each rppd segment as a node held only by coupling capacitance and
   ties it to ground through 1e15 ohm. That conductance lies below the solver's pivot tolerance,
   so every operating point with the extracted OTA fell back to gmin stepping, six minutes for
   one OTA in a run of the ``ota`` bench on the first extraction. ``layout/merge_parallel.py`` ties those nodes through 1 Gohm, which moves no DC
   voltage, and merges each row's parallel fingers into one device (1567 fingers into 239).

Steering logic coupled into the taps
   With the first extracted layout (commit 442fa48) ``signoff sim signoff/lowpass.toml
   trim_sweep --corner tt --samples 0`` read the step from code -1 to 0 as 52.1 uV against
   61.1 uV between operating points. The tracks of sign, sign_b, code0, code1
   and half_step shared the channels of the switch rows with tap_l, tap_r and the tail, and
   their spines stood side by side, which gave 28 to 47 fF from each of these lines to a tap or
   the tail in its extraction. In a one-off transient of the filter across a change of sign at
   tt, a deck that the project does not keep, the change kicked x1 by 1.4 mV, and the filter had
   not settled when the sweep read the code 18 us later. The logic now has its own tracks above a grounded track in every
   channel and its own spines behind a grounded spine. In the extraction of commit cf0bc2c no
   logic line keeps more than 0.5 fF to a tap or the tail, and in the same one-off transient x1
   settles after a change of sign as on the schematic.

Extracted core slowed every bench
   Magic extracts each segment of an rppd PCell as a device of its own, an r3_cmc instance with
   internal nodes, and the long bias and common-mode resistors of 0.7 to 1.8 mm were drawn in
   segments of about 45 um. The extracted OTA held 386 resistors against 55 in the schematic,
   and that one-off transient took 2.3 times as long as on the schematic. The first
   sign-off run on the extracted core was stopped after 35 minutes with trim sweeps and system
   runs still waiting. The long resistors are now one row of segments of about 150 um, which
   leaves 170 resistors and 1.5 times the schematic's time at the same area. The trim sweep spent
   most of its time on the edges of its 510 code changes, and it now allows a looser truncation
   error there (trtol 100). In a one-off run of its first 26 codes at tt that saved 40 % of the
   points and moved no plateau by more than 0.13 uV. ``signoff run signoff/lowpass.toml`` of
   commit c5a1bdc then took 1440 s on eight cores.

Operating point from the transient fallback
   In that sign-off run the operating point at code 192 of ss_cold sample 4 failed gmin and source
   stepping, and ngspice's transient fallback returned a state in which the DAC cascode bias sat
   at 0.65 V rather than 0.21 V. The trim sweep compared it with the staircase and stopped on a
   step of -12.8 mV. A 1 Tohm shunt from every node to ground lets that point converge by gmin
   stepping, and the trim sweep now refuses any operating point that came from the fallback.

Run time of the extracted core
   The review of the plan expected a system run at ss_cold to grow to 14 minutes once the core
   was drawn. With the first extracted layout (commit 442fa48) one ss_cold run of ``signoff sim
   signoff/lowpass.toml system --corner ss_cold -j 1`` took 434 s, and each of its three
   mismatch samples 465 to 489 s. With the long resistors in long segments (commit c5a1bdc) the
   same run with ``--samples 0`` took 374 s, 70 s of them for the DC search and 300 s for the
   transient, while four trim sweeps ran beside it.

Run time of CI
   CI's cost is above what a machine of two cores finishes within the 120 minutes at which CI
   stops. A clean-clone ``.ci/run`` of commit f22692e, which differs from ec807f6 in documents
   only, ran with an empty HOME on 8 cores in 3637 s. It summed 458 CPU-minutes of user and
   system time, and the filter's spec check took 3498 s of the wall time. Its figures equal
   those of the CI run of the README, whose spec check took 1554 s, so a comparison of run times
   holds only on one machine.

   In that run, summed over the 75 run folders under ``build/signoff/*/spec/*/*``, each from
   its first to its last written file, the benches ran 27,333 s, or 456 minutes.

   ==========  ==========  ============
   Bench       Folders     Run time (s)
   ==========  ==========  ============
   trim_sweep  12          12,335
   system      10          8,118
   offset      30          5,906
   others      23          974
   ==========  ==========  ============

A bench variable named before
   Icarus stopped the code-load bench with a syntax error at a variable named ``before``, which is
   a keyword of SystemVerilog constraints. The variable is now ``previous``.

Flow bench read the negated arrival time
   The flow bench checks each slack in its corners' report against the path's required and
   arrival times. Its first version took the last arrival time of each path, which OpenSTA's
   summary prints negated, and it refused the first routed report for a slack that was not the
   difference of its times. It now takes both times from the path itself, where the arrival
   time keeps its sign.

Trim logic through the kit's stock OpenROAD flow
   ``flow/run.py FOLDER`` takes ``rtl/trim_ctrl.sv`` as it stands through the unchanged
   OpenROAD-flow-scripts Makefile for ihp-sg13g2, from Yosys to the final report with OpenRCX
   parasitics, with its work in FOLDER and two threads. The flow repairs and reports two
   corners, slow from ``sg13g2_stdcell_slow_1p08V_125C`` and fast from
   ``sg13g2_stdcell_fast_1p32V_m40C``, with a hold margin of 0.1 ns. Its final report times
   both corners at once and its metrics give no corner, so a hook at the end of the flow
   writes the worst setup and hold paths of each corner, and the bench prints the worst of
   the two.

   The search runs from the tester's 25 kHz clock, but a code may be loaded with the
   microcontroller's clock, so ``flow/trim_ctrl.sdc`` times every path at 100 ns. Every input
   and output is constrained by pattern with 20 % of the period outside at the late end and
   nothing at the early end. The latch that gives cmp is strobed by the controller, so cmp is
   an ordinary synchronous input. The reset keeps its recovery and removal checks. Only the
   hold check of trim_start is cut, as it has no relation to clk and enters a synchroniser.
   Cells and nets carry a 5 % derate at both ends, in the SDC, so the flow's own reports
   include it.

   The die is 109.8 um square at 50 % utilisation, most of it the kit's margin for the supply
   ring. The clock tree's leaves take 8 registers at most and its buffers stand 100 um apart,
   for Liberty's fanout limit of 8. The routing tracks follow the cells' grid of 0.48 um by
   0.42 um, the global router keeps back 0.3 of each layer, and the fill has no decap cells.

   The flow bench of the CI run of the README gave these figures, and the flow took about a
   minute there and in ``make flow``.

   ===========================  ========  ========
   Figure                       slow      fast
   ===========================  ========  ========
   Worst setup slack (ns)       78.1831   79.1340
   Worst hold slack (ns)        0.3814    0.1287
   ===========================  ========  ========

   The detailed router ended with no violation, and synthesis gave 149 cells with 34 registers.
   An earlier ``make flow``, on the controller before its start synchroniser reset high, routed
   216 cells, of which 62 were timing repair buffers, 21 of them delay cells for hold, most on
   the inputs, whose early end at zero meets a clock tree of about 0.16 ns. Input and output
   delays count from the clock port, not from the mean clock arrival at the registers. Sign-off
   judges only the three figures of the bench, and the flow's GDS is not checked against the
   kit's rules.

Model of the filter
   ``model/lowpass.va`` (``make model``) has the pins of the ``lowpass`` subcircuit. Its two
   integrators follow the block equations with G1 to G4, the differential capacitances C1 and
   C2 of the two integrating nodes, each OTA's DC gain and a differential swing for each
   integrator. The input offset and its drift, the step error and the step's temperature
   coefficient are instance parameters, so a record can set them part by part. The trim voltage
   is the signed code times vref / (34 x 98), with the half step against the active code as in
   the transistors. In test mode OTA1 takes the output and OTA2 takes vcm, and cmp follows the
   sign of x1 without a strobe. The swing defaults to 0.8 V differential and is not fitted. The
   transistors clip far below it, so the model holds only within the datasheet's input range.

   The ``model`` bench runs ``benches/model_blocks.sp`` at its corner. Each OTA sits with its
   inputs and outputs at vcm through sources, the first AC run drives the inputs and reads the
   short-circuit output current, and the second drives the outputs. The capacitor networks of
   C1 and C2, the switches and the latch are driven alone. C1 of the model is the capacitance of
   its network, the outputs of OTA1 and OTA3, OTA2's input through its switch, the switches and
   the latch, and C2 likewise. The bench then runs ``benches/ac.sp`` on the transistors and the
   same deck with the model in their place, and prints the relative difference of the two corner
   frequencies. With ``--at spreads=1`` it also runs ``benches/model_offset.sp``, the untrimmed
   offset of the filter, its drift and the trim step at -40, 27 and 105 C, for the records.

   ===========  ====================  =========================  ====================
   Corner       Model fc (kHz)        Transistors fc (kHz)       fc_error_pct
   ===========  ====================  =========================  ====================
   tt           89.85                 91.22                      1.50
   ss_cold      74.54                 75.29                      0.99
   ff_hot       108.92                111.37                     2.20
   ===========  ====================  =========================  ====================

   The figures came from ``signoff sim signoff/lowpass.toml model --corner CORNER`` at each
   corner. The model sits low at every corner, which OTA phase that a single transconductance
   leaves out would explain. We have not run a check of that.

C2 at half its value was no fault that a row catches
   The first circuit fault drew C2 at half its value. Q then falls from 0.71 to 0.5, and the
   -3 dB frequency falls by 5 % (105.4 kHz at ff_hot) although the pole frequency rises by 41 %,
   so corner_frequency stayed met (``signoff sim signoff/lowpass.toml ac --corner ff_hot`` on a
   patched copy). The planted fault draws C1 at half its value, which raises
   Q to 1 and the corner frequency by about 70 %.

A fault in the OTA core voids the extracted OTA
   A second fault swapped the gates of the common-mode sense pairs in ``cells/ota_core.spice``.
   The extracted ``ota_trim`` holds that core, so signoff refused the extraction as no longer
   matching its schematic, and every bench of the filter gave no value, which is no catch. The
   planted fault is in the bias block, a tail resistor of OTA1 drawn at the reference
   resistor's width.

Composed part values merged in pairs
   The offset record of 10,000 parts first gave 36 parts that missed 3.5 uV/C with offsets near
   300 uV at the ends. nutmeg read the list ``1e-6 -2e-6`` of ``compose`` as one difference, so
   200 values became 103 and every later part took the last one. Each value is now in
   parentheses, and the deck checks the length of every list.

Ten thousand operating points slowed down
   Each ``op`` of the model adds a plot, and a loop of 2,000 took 11 ms a point in a one-off
   deck that the project does not keep. A ``destroy all`` after each point brought it to 0.3 ms
   there.

A start held high through reset started a search
   The start synchroniser came out of reset at zero, so a trim_start pin left high counted as a
   rising edge at the release, the search ran and the power-up load was ignored (review K1).
   The synchroniser now resets to one. The system bench's tester had raised trim_start at the
   edge where the logic left reset, which with this fix started no search, so it now raises
   trim_start at 150 us, after the logic has seen it low.
