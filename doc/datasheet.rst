Window comparator channel
=========================

The channel tells the link-tracking loop of a mm-wave transceiver whether one
element's IF is too strong, too weak or inside a dead band. It detects the
envelope of the element's 500 MHz IF with a source-follower peak rectifier,
and on every rising edge of a 10 MHz clock compares the detected level
``vdet`` with a reference ``vref`` near 900 mV. It reports up, down or hold.
The dead band is vref/90 (±10 mV at 900 mV) or 4·vref/90 (±40 mV), chosen by
the ``wide`` pin. A tracker in SystemVerilog filters the decisions over eight
cycles and steps a 7-bit gain code, with a lock flag. The process is SKY130
at 1.8 V.

Each threshold is set by a resistor ratio and a double-pair preamp. Pair A
compares ``vdet`` with ``vref``, pair B compares ``vref`` with a ladder tap
``vband``, and both share one pair of loads, so the preamp output crosses
zero where ``vdet - vref`` equals ``vref - vband``. The band is then a
resistor ratio times the reference at every corner and needs no trim. A
second stage in each preamp amplifies that difference again into divider
loads that hold the latch inputs near 1.0 V, so the latch's clock kick stays
off the soft ``vdet`` and ``vband`` nodes. A StrongARM latch with an SR
output decides each threshold, and a weak-inversion beta multiplier biases
the detector and both preamps.

.. image:: img/levels.png

Ports
-----

.. list-table:: Channel
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.62 V to 1.98 V
   * - ``if_in``
     - input
     - IF, AC-coupled inside; drive it from 50 Ω
   * - ``vref``
     - input
     - reference, 0.8 V to 1.0 V; drive it from at most 100 Ω
   * - ``clk``
     - input
     - 10 MHz decision clock, decisions on the rising edge
   * - ``wide``
     - input
     - low for a band of vref/90, high for 4·vref/90
   * - ``up``, ``down``
     - output
     - (1, 0) above the band, (0, 1) below, (0, 0) inside, held until the
       next rising edge
   * - ``ready``
     - output
     - high once the bias current and the detector have settled

.. list-table:: Tracker (``rtl/tracker.sv``)
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - the channel's clock; ``up``, ``down`` and ``ready`` are sampled on
       its falling edge
   * - ``rst_n``
     - input
     - asynchronous reset, active low; ``code`` goes to 64 and ``lock`` low
   * - ``ready``, ``up``, ``down``
     - input
     - from the channel
   * - ``code[6:0]``
     - output
     - gain code, 0 to 127; ``up`` lowers it
   * - ``lock``
     - output
     - high after eight holds in a row

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply
     - 1.62 V to 1.98 V
   * - Temperature
     - -40 C to 85 C
   * - IF peak amplitude at ``if_in``
     - 0 to 400 mV; the level at 200 mV peak sits near 0.90 V
   * - Reference
     - 0.8 V to 1.0 V
   * - Clock
     - 10 MHz, from a standard-cell driver

The sign-off corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R
and C), fast (ff, 1.98 V, 85 C, low R and C), slow_hot (ss, 1.62 V, 85 C,
high R and C) and fast_cold (ff, 1.98 V, -40 C, low R and C). A row with no
corner named below holds at all five.

Operation
---------

After power-up, hold the tracker in reset or leave it to ``ready``. Until
the bias current is up and the detector has settled, ``ready`` is low, the
preamps have no tail current and each latch decides by its own offset. The
tracker ignores every decision while ``ready`` is low, holds its code and
keeps ``lock`` low.

Set ``vref`` to the detector level you want to hold. The latches decide on
each rising clock edge and hold their outputs through precharge, so the
tracker samples them half a period later, on the falling edge. Eight equal
decisions in a row step the code by one (``up`` steps it down, ``down``
steps it up) and restart the count, so each code takes exactly eight
cycles. Eight holds raise ``lock``. ``lock`` falls at the end of any run of
eight ``up`` or ``down``, also at code 0 or 127 where the code cannot move,
so a lost or overdriven IF never leaves ``lock`` high. A pair (1, 1)
clears the count and is never a hold. The code saturates at 0 and 127 and
never wraps.

With a gain stage of 0.25 dB a code ahead of the channel, a code is worth
about 4.2 mV at ``vdet`` at tt (the detector's slope of about 0.73 at
200 mV peak times 5.8 mV of IF amplitude), which lies inside the narrow
band, so the loop settles on one code and locks. The slope comes from the
tt level fit that the detector model keeps as its defaults (level gain
0.818, knee 0.104 V), made by the ``model`` bench when the model was added
in commit f104b18, with the detector simulated from its schematic.

Performance
-----------

The figures below come from the whole sign-off, ``signoff run`` on every
configuration in ``signoff/``, as ``.ci/run`` ran it on a clean clone of
commit 639c9b8. All five analog blocks are simulated as extracted from their
layouts (capacitance only), and only the wire loads between them are
estimates. Noise is an estimate from ``.noise``, because ngspice has no
periodic noise analysis. The tracker's rows run once, and are listed at tt,
while the flow times the routed tracker at the slow and fast Liberty corners
itself. Where a row held at every corner with the same figure, the table
names the first. The rows that are open, with their best figures, are in
``signoff/pending``.

.. include:: performance.rst

Closed loop
-----------

The ``loop`` bench runs the whole channel on transistors with the tracker
acting during the run, through ``d_cosim`` and Icarus, and a gain stage of
0.25 dB a code in the bench. The reference is set to the detector level for
200 mV peak, and the IF starts 1.5 dB above it at code 64. In the
clean-clone run of the Performance section, at every corner
the code steps down from 64 to 60, one step every eight cycles, and
``lock`` rises after 40 cycles (4.3 µs), with ``vdet`` inside the narrow
band and no code change while locked. The CI row stops 1 µs past lock; the
deck runs 10 µs past it for the records. From 1.5 dB below, the code steps
up to 68 in the same 40 cycles (``make loop-records``, at tt and slow, a
record made on the single-stage preamp). The loop stops at the first code
inside the band, so it locks near the edge it came from: ``vdet`` sat 7.4
to 8.8 mV above the reference at lock, against a band edge of 9.9 to
10.1 mV. A code step is about 4.2 mV at ``vdet`` at tt. The
``doc/sweeps.rst`` document gives the runs from supply ramps.

The model runs the loop's longest case, a full-scale slew of 127 codes from
one rail to the other, in 1024 cycles plus the latency of the first
decision: 102.45 µs at every corner of the same run, against 104 µs.

Thresholds and noise
--------------------

Each threshold is judged against the reference source as \|mean\| + 3 sigma
of 30 fixed-seed mismatch samples, untrimmed, in the narrow range at tt and
slow. Over 300 samples at tt and at slow (``make mismatch300``, this
design, all five blocks extracted) the sigma is 0.82 to 0.99 mV on the four
thresholds, and \|mean\| + 3.63 sigma is 3.11 to 3.94 mV, the largest on
the wide upper threshold at slow (``doc/sweeps.rst``). The
thresholds bench prints the dynamic part of each mean, the trip less the
preamp's static crossing. It is one step of the search (0.04 mV), because
the preamp's second stage keeps the latch's clock kick off ``vdet`` and
``vband``. The ``channel`` bench reads that kick directly: the largest move
of either node at a clock edge, and what is left of it 12.5 ns later,
against the line through the settled values before the edge and before the
next one.

The noise figure is an estimate, because ngspice has no periodic noise
analysis. The preamp and ladder parts come from ``.noise`` with ``vdet``
held at each of the four band edges. The detector part comes from
``.noise`` at the detector's operating point with no IF, where the follower
conducts all the time. The latch part is taken at the same corner: a
transient times the latch's integration window T (about 0.15 to 0.2 ns),
and ``.noise`` gives the input-referred density of a replica input device
biased where that window is halfway. The noise of the pair over a bandwidth
of 1/(2T) is divided by the gain of both preamp stages at that edge, which
the bench prints. The other latch devices are not counted. The worst of the
four edges is the figure.

Curves
------

Each curve is drawn by ``scripts/datasheet_plots.py`` from the project's own
runs (``make pictures``). The level, settling and noise curves come from the
clean-clone run of the Performance section, with all five blocks extracted.
The 300-sample spread comes from the tt and slow records of this design. The
reference sweep comes from a record made on the single-stage preamp, which
has not been rerun (``doc/sweeps.rst``).

.. list-table::
   :header-rows: 1

   * - Curve
     - Picture
     - Run
   * - Detector level against IF peak amplitude, tt, slow and fast
     - ``img/levels.png``
     - ``model`` at each corner (the detector alone, loaded by both preamps)
   * - Detector output after 6 dB steps up and down, slow
     - ``img/settle.png``
     - ``settle`` at slow
   * - Thresholds less the reference against the reference, no mismatch
     - ``img/thresholds_vref.png``
     - ``make thresholds-vref``
   * - Threshold spread of the 300 samples at tt and slow, narrow range
     - ``img/spread.png``
     - ``make mismatch300`` (``doc/records/mismatch300-*-samples.csv``)
   * - Noise parts at each band edge, tt and slow
     - ``img/noise.png``
     - ``noise`` at tt and slow

.. image:: img/settle.png

.. image:: img/thresholds_vref.png

.. image:: img/spread.png

.. image:: img/noise.png

Model
-----

``model/channel_model.sv`` is a timed real-number model of the channel with
the channel's ports, plus a real ``if_peak_v`` (IF peak amplitude in volts),
a real ``vref_v`` and a real ``vdet_v`` output. Its blocks follow the
circuit:

.. list-table::
   :header-rows: 1

   * - Block
     - Equation
   * - Detector (``detector_model.sv``)
     - level = idle + gain·(√(a² + knee²) − knee) for a peak amplitude a;
       rises with one time constant, falls at the hold sink's slew, then
       with a tail time constant
   * - Ladder (``ladder_model.sv``)
     - vband = vref·(1 − ratio), with the narrow or wide ratio
   * - Preamp (``preamp_model.sv``)
     - first = limit_A·tanh(gain_A·ΔA/limit_A) − limit_B·tanh(gain_B·ΔB/limit_B)
       + offset, for the input differences ΔA and ΔB of the two pairs, then
       out = limit_2·tanh(gain_2·(first + offset_2)/limit_2) for the second
       stage
   * - Latch (``latch_model.sv``)
     - decides out > offset on the rising edge, valid after the decision time
   * - Noise (``noise_model.sv``)
     - a seeded Gaussian sample at ``vdet`` each cycle, one source a
       comparison
   * - Bias (``bias_model.sv``)
     - ``ready`` a fixed delay after ``supply_on``

Every parameter comes from simulations of the blocks alone at the corner,
made by the ``model`` bench, never from the channel's own trip points,
with one exception: ``ready``'s delay stays at its 1.5 µs default at every
corner and is not simulated, because no model row depends on it. The
bench then searches all four thresholds on the transistors (nominal, a
±5 mV bracket about each ideal edge, then seven halvings) and on the model
with its noise switched off, and prints the worst gap
(``threshold_gap_mv``). The slew runs with the noise on. The defaults in
the source are the tt values. The pairs are fitted on the first stage's
outputs and the second stage on its own, from one staircase of 80 ns steps.
The model has no term for the latch's kick back onto ``vdet`` and
``vband``, which the second stage has made too small to move a threshold by
more than a step of the search.

Planted faults
--------------

Each planted fault is a patch that ``signoff run`` applies to a copy of the
project. Each must turn a passing row into a failing one.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ``no_startup``
     - the bias loses its start-up circuit, in the schematic and in the
       layout alike
     - ``startup``
   * - ``half_hold_sink``
     - the detector's hold sink given 8 fingers instead of 16, in the
       schematic and in the layout alike
     - ``fall`` of ``signoff/detector.toml`` (the detector alone after a
       step down) at slow and tt
   * - ``tap_slip``
     - the ladder's TAP4 tap taken one unit low in the layout
     - LVS of ``signoff/ladder.toml``
   * - ``tracker_rail_lock``
     - ``lock`` cleared only when the code moves
     - ``logic_bench``

``half_hold_sink`` also moves the model: at tt the ``model`` bench reads a
fall slew of 2.95 mV/ns against 4.17 mV/ns, and a detector level at 200 mV
peak of 0.928 V against 0.898 V (``signoff sim`` of that bench on a patched
copy and on the tree, all five blocks extracted).

Layout
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Matching
   * - preamp
     - 5824 µm²
     - pair A and pair B each a common-centroid row (A1 A2 A2 A1) with
       dummies, side by side; first-stage loads D P N N P N P P N D; second
       pair interdigitated with dummies; divider units repeating P N N P N P
       P N, so a half turn maps P onto N; OUTP and OUTN, FIRST_P and FIRST_N
       mirror images
   * - latch
     - 584 µm²
     - mirror-symmetric about the input pair's axis, cross-quad input pair,
       clock down the axis, grounded shields beside the inputs
   * - ladder
     - 7610 µm²
     - 90 units in one row with end dummies, units 1 to 4 at the centre,
       Kelvin taps, top units strapped in metal
   * - detector
     - 12324 µm²
     - follower and sink mirror compact, MIM caps under the ``vdet`` route,
       ``vdet`` alone on metal 5
   * - bias
     - 11446 µm²
     - 1:K pair common-centroid with dummies, mirror outputs interdigitated
       about one centroid
   * - tracker
     - 70 × 70 µm die
     - stock OpenROAD flow on sky130hd

.. image:: img/preamp_layout.png

.. image:: img/latch_layout.png

.. image:: img/ladder_layout.png

.. image:: img/detector_layout.png

.. image:: img/bias_layout.png
