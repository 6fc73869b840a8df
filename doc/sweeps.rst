Recorded sweeps
===============

These sweeps run longer than CI allows. Each is a make target that writes
its full output to ``doc/records/``. Every figure below was read from those
records. The threshold mismatch runs at tt and slow were made on the present
design, all five blocks extracted, in both ranges. The others were made on the
single-stage preamp, before its second stage was added and before the
detector and the bias were drawn, with the preamp, the latch and the ladder
extracted and the detector and the bias as schematics. They have not been
rerun on the present design; their figures show the design they were made
on, not this one. The loop records now run 10 µs past lock.

Threshold mismatch, 300 samples
-------------------------------

``make mismatch300`` runs ``thresholds`` with 300 fixed-seed mismatch samples
at tt (``make mismatch300-tt``) and at slow (``make mismatch300-slow``), with
the reference at 900 mV. Each sample searches both ranges, and
``scripts/mismatch_samples.py`` writes the samples of each range to
``doc/records/mismatch300-tt-samples.csv`` and
``mismatch300-wide-tt-samples.csv`` (and the same for slow), from which the
figures below were taken. Errors are taken against the reference source.

The tt run, made on commit c93810c, whose benches are those of 639c9b8, wrote
``doc/records/mismatch300-tt.txt``. Every sample found all four thresholds.

.. list-table::
   :header-rows: 1

   * - Range
     - Threshold
     - Samples
     - Errors
     - Mean
     - Sigma
     - Dynamic part, mean
     - \|mean\| + 3.63 sigma
   * - ±10 mV
     - upper
     - 300
     - -2.87 to 2.25 mV
     - -0.16 mV
     - 0.91 mV
     - 0.03 mV
     - 3.46 mV
   * - ±10 mV
     - lower
     - 300
     - -2.35 to 2.04 mV
     - -0.14 mV
     - 0.82 mV
     - -0.06 mV
     - 3.12 mV
   * - ±40 mV
     - upper
     - 300
     - -3.26 to 2.18 mV
     - -0.31 mV
     - 0.96 mV
     - 0.07 mV
     - 3.78 mV
   * - ±40 mV
     - lower
     - 300
     - -2.40 to 2.47 mV
     - -0.17 mV
     - 0.88 mV
     - -0.09 mV
     - 3.38 mV

At tt every threshold meets the design budget of \|mean\| + 3.63 sigma ≤
4 mV. Judged as 3 sigma about the mean, as the rows of the specification
judge 30 samples, the worst is -3.18 mV (wide upper) against ±5 mV.

The slow run, made on commit 4b3bfb7, whose benches are those of 639c9b8, wrote
``doc/records/mismatch300-slow.txt``. Every sample found all four thresholds.

.. list-table::
   :header-rows: 1

   * - Range
     - Threshold
     - Samples
     - Errors
     - Mean
     - Sigma
     - Dynamic part, mean
     - \|mean\| + 3.63 sigma
   * - ±10 mV
     - upper
     - 300
     - -2.86 to 2.33 mV
     - -0.15 mV
     - 0.90 mV
     - 0.03 mV
     - 3.43 mV
   * - ±10 mV
     - lower
     - 300
     - -2.32 to 2.07 mV
     - -0.13 mV
     - 0.82 mV
     - -0.06 mV
     - 3.11 mV
   * - ±40 mV
     - upper
     - 300
     - -3.34 to 2.30 mV
     - -0.33 mV
     - 0.99 mV
     - 0.04 mV
     - 3.94 mV
   * - ±40 mV
     - lower
     - 300
     - -2.34 to 2.63 mV
     - -0.15 mV
     - 0.93 mV
     - -0.08 mV
     - 3.51 mV

The largest \|mean\| + 3.63 sigma at slow is 3.94 mV, on the wide upper
threshold, against the 4 mV budget; judged as 3 sigma about the mean, the
worst at slow is -3.31 mV (wide upper) against ±5 mV.

Crossed corners
---------------

``make crossed-corners`` runs ``channel``, ``decide``, ``switching``,
``settle``, ``startup`` and ``bias_loop`` at five crossings of the ranges.
Two of them (slow_hot and fast_cold) are corners of the configuration, so CI
runs every row without a named corner there too. The other three are
corners of ``sweeps/crossed.toml``, which includes the configuration.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, R and C
   * - slow_hot
     - ss, 1.62 V, 85 C, high
   * - fast_cold
     - ff, 1.98 V, -40 C, low
   * - ss_cold_low_rc
     - ss, 1.62 V, -40 C, low
   * - ff_hot_high_rc
     - ff, 1.98 V, 85 C, high
   * - tt_low_hot
     - tt, 1.62 V, 85 C, nominal

Every row holds at every crossing: no wrong decision in ``channel``,
``decide`` or ``switching``, settling within 48.0 ns (ff_hot_high_rc, fall),
start-up within 1.12 µs (slow_hot) and a loop gain of at most -7.49 dB
(ss_cold_low_rc). These budgets of the plan are missed there:

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - Worst
     - Where
   * - Input-pair Vds, wide range (``decide.input_vds_v``)
     - ≥ 0.15 V at 1.62 V, 85 C
     - 0.074 V
     - tt_low_hot (0.077 V at slow_hot)
   * - Preamp output common mode (``decide.out_cm_v``)
     - ≥ 0.65 V at 1.62 V, 85 C
     - 0.704 V (met)
     - slow_hot
   * - Ripple at ``vdet`` before a decision (``channel.ripple_mv``)
     - ≤ 1 mV
     - 1.61 mV
     - fast_cold
   * - Kick at ``vdet`` over a cycle (``channel.kick_mv``)
     - none
     - 66 mV
     - fast_cold
   * - Band distance from settled at the first decision after a change, in narrow edges (``switching.band_residual_edges``)
     - none
     - 0.81
     - slow_hot

The detector level at 200 mV peak (``channel.level_v``) runs from 0.885 V
(tt_low_hot) to 0.908 V (fast_cold) over the five crossings, against
0.8975 V at tt.

Time step
---------

``make step-check`` runs ``decide``, ``switching`` and ``thresholds`` at
fast_cold, first with the benches' own steps (breakpoints every 100 ps after
each rising clock edge, 0.5 ns elsewhere), then with both halved. No
decision changes. The upper threshold moves from -0.588 mV to -0.509 mV,
one 0.078 mV step of the search, and the lower one stays at -0.729 mV.

Detector settling at tt and fast
--------------------------------

``make settle-corners`` runs ``settle`` at tt and fast.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise
     - Fall
     - Ripple at 200 mV peak
   * - tt
     - 38.8 ns
     - 41.8 ns
     - 0.49 mV
   * - fast
     - 32.8 ns
     - 34.0 ns
     - 1.00 mV

Thresholds at another reference
-------------------------------

``make thresholds-vref`` runs ``thresholds`` without mismatch at a reference
of 0.8, 0.9 and 1.0 V. The band follows the reference as vref/90, so the
thresholds lie at ±8.9, ±10 and ±11.1 mV from it. The errors below are taken
against those values, at the reference source. The error changes by less
than 0.15 mV over the range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference
     - Upper error
     - Lower error
   * - tt
     - 0.8 V
     - -0.53 mV
     - -0.59 mV
   * - tt
     - 0.9 V
     - -0.55 mV
     - -0.61 mV
   * - tt
     - 1.0 V
     - -0.57 mV
     - -0.71 mV
   * - slow
     - 0.8 V
     - -0.20 mV
     - -0.74 mV
   * - slow
     - 0.9 V
     - -0.22 mV
     - -0.83 mV
   * - slow
     - 1.0 V
     - -0.24 mV
     - -0.77 mV

Latch alone
-----------

``make latch-check`` runs the drawn latch alone at the five corners of the
configuration and at input common modes of 0.65, 0.7, 1.0, 1.3 and 1.35 V,
which cover the 0.70 V to 1.30 V that the preamps put on it. Each input comes
through the preamp's own four load units and carries a pair-A and a pair-B
drain, and the input is ±10 mV, flipped every other cycle.

Every decision is right at every point. The slowest decision is 4.9 ns (slow,
0.65 V), and at 0.70 V and above it is at most 3.5 ns. The differential kick
on the inputs is largest at low common mode, 26 mV at fast and 0.70 V, and
falls to 5 to 6 mV at 1.3 V. The latch draws 2.1 to 4.8 µA from its supply.

Closed loop from below and from supply ramps
--------------------------------------------

``make loop-records`` runs the ``loop`` deck, the whole channel on
transistors with the tracker acting through ``d_cosim``, in the cases that
CI leaves out. The gain stage in the bench steps the IF by 0.25 dB a code,
and the band is narrow. From 1.5 dB below, the reference is set to the
detector level for 200 mV peak, as in CI. From a supply ramp, the reference
is the bench's 0.9 V, because the calibration needs a settled supply, and
the IF is 1.5 dB above 200 mV peak from time zero. The tracker's reset is
released at 11 ns, so it is held by ``ready`` alone.

.. list-table::
   :header-rows: 1

   * - Case
     - Corner
     - ``ready`` after
     - Cycles to lock
     - Final code
     - Failures
     - Record
   * - 1.5 dB below
     - tt
     - (up at start)
     - 40
     - 68
     - 0
     - ``loop-records-short.txt``
   * - 1.5 dB below
     - slow
     - (up at start)
     - 40
     - 68
     - 0
     - ``loop-records-short.txt``
   * - 1 µs ramp
     - tt
     - 43.1 µs
     - 470
     - 60
     - 0
     - ``loop-records-short.txt``
   * - 1 µs ramp
     - slow
     - 79.9 µs
     - 829
     - 61
     - 0
     - ``loop-records-slow-ramp.txt``
   * - 100 µs ramp
     - tt
     - 139.05 µs
     - 1429
     - 60
     - 0
     - ``loop-records-100u.txt``
   * - 1 µs ramp
     - fast
     - 25.95 µs
     - 315
     - 58
     - 0
     - ``loop-records-ramp-corners.txt``
   * - 100 µs ramp
     - fast
     - 121.75 µs
     - 1280
     - 57
     - 0
     - ``loop-records-ramp-corners.txt``
   * - 100 µs ramp
     - slow
     - 175.95 µs
     - 1791
     - 61
     - 0
     - ``loop-records-ramp-corners.txt``

From below, the code steps up from 64 to 68, one step every 8 cycles, and
``lock`` rises after 40 cycles, as from above. After a ramp, the code stays
at 64 and ``lock`` low while ``ready`` is low, then the loop steps the code
and locks. Cycles are counted from the start of the run, so after a ramp
they include the wait for ``ready``.

The first runs of the 1 µs ramp at slow and of the 100 µs ramp at tt both
stopped at 61.35 µs on a time step too small at the clock source, before
``ready`` rose (``loop-records-short.txt``, and the first run of ``make
loop-records-100u``). The design notes give the cause and every later try.
The 1 µs ramp at slow ran through on a 90 ps breakpoint grid (``make
loop-records-slow-ramp``). The 100 µs ramp stopped again on that grid, at
122.1 µs, and then ran through on the 100 ps grid delayed by 50 ps, with a
largest step of 200 ps (``make loop-records-100u``, 97 minutes of CPU). In
that record the code held at 64 and ``lock`` stayed low until ``ready`` rose
at 139.05 µs, 39 µs after the supply was up; the loop then stepped the code
to 60 and locked at 142.9 µs, with ``vdet`` 9.31 mV above the reference,
inside the 10.0 mV band edge. The 200 ps step moves the detector level by
about 0.7 mV against 50 ps (design notes, time step of the closed loop), so
this record's level is less exact than the others'. The ``startup`` bench
shows ``ready`` 49 µs after a 100 µs ramp at tt, and 77 to 86 µs at slow and
slow_hot, with the bias and its loads alone.

The design review asks for both ramps at slow and fast. ``make
loop-records-ramp-corners`` runs the 1 µs ramp at fast and the 100 µs ramp
at slow and fast, the 100 µs ramp on the delayed grid at a 200 ps largest
step. Its two commands were started by hand, side by side, and their output
was put together as the target writes it. Every case locked with no
failure. At fast the codes are 58 and 57: the reference stays at the
bench's 0.9 V while the detector level at fast is some 10 mV higher, so the
loop settles a code or two lower than at tt. At slow after the 100 µs ramp,
``ready`` rose at 175.95 µs and ``vdet`` sat 9.70 mV above the reference at
lock, inside the 10.0 mV band edge.
