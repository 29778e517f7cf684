Records
=======

The CI run of the filter takes a few fixed-seed mismatch samples at each locked corner and
simulates nothing between the corners. The records below take more samples, or reach the
crossings of the specification's ranges, and are too long for CI. Each is a make target that
writes its table into ``doc/records/`` with the command that made it. A row that misses its
limit is written like one that meets it, and the target then fails.

Mismatch
--------

``make records`` runs the five records one after another, each on 6 cores, and ``make -k
records`` goes on past a run that misses a row. One record alone is ``make record_offset_tt``,
``make record_offset_ff_hot``, ``make record_trim_sweep_ff_hot``, ``make record_trim_points_tt``
or ``make record_trim_points_ff_hot``. The tables below came from ``make -k RECORD_CORES=4
record_offset_tt record_offset_ff_hot record_trim_sweep_ff_hot`` and ``make -k -j 2
RECORD_CORES=2 record_trim_points_tt record_trim_points_ff_hot``, run side by side on the
committed circuit.

Each table gives, for every row that the bench prints with samples, the worst sample by the
row's own limit, the mean, the standard deviation of the samples (n - 1), and the mean less or
plus three standard deviations on the side of each bound. As in CI, the worst sample must meet
the limit. The 3-sigma figure shows the margin that the spread leaves and gates nothing. Rows
that the configuration runs without mismatch are printed once for each condition in a second
table.

Offset at typical
~~~~~~~~~~~~~~~~~

.. include:: records/offset_tt.rst

Offset fast and hot
~~~~~~~~~~~~~~~~~~~

.. include:: records/offset_ff_hot.rst

Trim sweep fast and hot
~~~~~~~~~~~~~~~~~~~~~~~

.. include:: records/trim_sweep_ff_hot.rst

Trim steps against operating points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim sweep reads its steps from a staircase in a transient and checks only the major
transitions against operating points. These two records run the same bench with ``all_points``
set, which takes an operating point at every one of the 511 codes, so ``trim_step_dc_agreement``
is the worst of all 510 steps. They are ``make record_trim_points_tt`` and ``make
record_trim_points_ff_hot``, two samples each. In these runs the worst step of all 510 differs
from its operating points by 0.86 uV at tt and 0.46 uV at ff_hot, so the staircase gives DC
steps within the 2 uV that CI allows at the major transitions, where its own runs read at most
0.45 uV.

.. include:: records/trim_points_tt.rst

.. include:: records/trim_points_ff_hot.rst

Model
-----

The records of the model run the ``model`` bench with ``--at spreads=1``, which adds a DC run of
the transistor filter at -40, 27 and 105 C for the untrimmed offset, its drift, the trim step and
its temperature coefficient, and then simulate the Verilog-A model alone. ``make model_records``
runs both, and each alone is ``make record_model_trim`` or ``make record_model_parts``.

The trim transfer takes the model's parameters from one run of the bench at each corner, without
mismatch, and sweeps all 511 codes of the model at each temperature. The model's step is vref /
(34 x 98) with the step error and temperature coefficient that the transistors gave, and it has no
DAC mismatch, so its largest step stays near its mean. The transistors' steps with mismatch are in
the trim sweep records above.

.. include:: records/model_trim.rst

The offset of 10,000 parts draws each part's untrimmed offset, drift, step error and step
coefficient from a normal distribution with the means and covariance of 32 mismatch samples at
typical. The model's other parameters are the samples' means. Each part is trimmed at 27 C by a
DC bisection on the model's output, as the ``offset`` bench does on the transistors, and read at
-40, 27 and 105 C. A part meets when its worst offset is at most 500 uV and its drift from 27 C
to each end at most 3.5 uV/C. The second row takes the worst of the best code and its two
neighbours, since the search may end one step away, as ``trim_search`` allows. The model's
drift is a straight line, and the latch offset and the test-mode null shift are left out of the
trim, so the neighbours' row stands for them.

.. include:: records/model_parts.rst

Crossings
---------

The locked corners pair slow transistors with slow passives, the low supply and cold, and fast
transistors with fast passives, the high supply and hot. ``make crossings`` runs the shortest
bench of each block once at four crossings of those ranges:

- slow and cold, with fast passives
- fast and hot, at the low supply
- fast and hot, with slow passives
- slow and hot, at the low supply

The benches are ``startup`` for the bias, ``ota`` for the gain of the input OTA, ``ac`` for the
corner frequency and the passband gain through the switches, and ``stability`` for both phase
margins. The two crossings that change the passives are corners of ``crossings/lowpass.toml``,
which includes the filter's configuration and adds only those corners. CI runs the
configurations in ``signoff/`` alone, so it is not changed. The other two crossings are locked
corners with the supply or the temperature set by ``--at``. One crossing and bench alone is, for
example, ``make crossing_ss_cold_bcs_ac``. ``make crossings`` writes its table after every run
and fails when a row misses or is not printed.

.. include:: records/crossings.rst
