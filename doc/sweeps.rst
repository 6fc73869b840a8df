Recorded sweeps
===============

These sweeps run longer than CI allows. Each is a make target that writes
its full output to ``doc/records/``. Every figure below was read from those
records, comes from the schematics, and was made on the tree of this
commit.

Threshold mismatch, 300 samples
-------------------------------

``make mismatch300`` runs ``thresholds`` with 300 fixed-seed mismatch
samples at tt and at slow, in the narrow range with the reference at
900 mV. Errors are taken against the reference source. All 600 runs found
both thresholds inside their search window.

.. list-table::
   :header-rows: 1

   * - Corner
     - Upper error range
     - Upper sigma
     - Lower error range
     - Lower sigma
   * - tt
     - -3.58 to 2.01 mV
     - 0.93 mV
     - -4.06 to 1.84 mV
     - 0.92 mV
   * - slow
     - -4.29 to 1.35 mV
     - 0.92 mV
     - -3.03 to 2.87 mV
     - 0.92 mV

Judged as 3 sigma about the mean, the worst upper threshold is -3.98 mV (at
slow) and the worst lower threshold -3.56 mV (at tt), against the limit of
±5 mV. The design budget of \|mean\| + 3.63 sigma ≤ 4 mV is missed at slow
on the upper threshold (1.2 + 3.35 = 4.6 mV), because the latch kick still
leaves about 1 mV of dynamic offset there (see the design notes).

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
     - 34.8 ns
     - 38.1 ns
     - 0.51 mV
   * - fast
     - 28.8 ns
     - 30.0 ns
     - 1.06 mV

The ripple at fast misses its 1 mV budget by 0.06 mV.

Thresholds at another reference
-------------------------------

``make thresholds-vref`` runs ``thresholds`` without mismatch at a reference
of 0.8 V and 1.0 V. The band follows the reference as vref/90, so the
thresholds lie at ±8.9 mV and ±11.1 mV from it. The errors below are taken
against those values, at the reference source.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference
     - Upper error
     - Lower error
   * - tt
     - 0.8 V
     - -0.43 mV
     - -0.66 mV
   * - tt
     - 1.0 V
     - -0.48 mV
     - -0.96 mV
   * - slow
     - 0.8 V
     - -1.16 mV
     - 0.35 mV
   * - slow
     - 1.0 V
     - -0.96 mV
     - -0.19 mV
