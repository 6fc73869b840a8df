Design review
=============

The plan of the channel was reviewed before any circuit existed, from the
requirements and the plan alone. The reviewers worked concrete cases through
it (normal operation, limits and mode changes, and the budgets), and the plan
was changed for each finding below. No limit was eased. A second reading of
the plan and the specification added cases 11 and 12. Cases 13 to 19 come
from a review of the first circuit, run at the locked corners, at five
crossings of the ranges and in cases that no bench made. Cases 20 to 27 come
from a review of the drawn core, its benches and the waveforms of the
latch kick. The last column
names the bench, make target or pending item that covers each finding in
this project.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Any beta multiplier makes the load drop grow with temperature. Sized
       for 0.8 V output common mode at the slow corner, the preamp output
       falls below the pair's source node at 1.62 V and 85 C and the gain
       collapses.
     - serious
     - Weak-inversion beta multiplier with a res_high_po resistor like the
       loads, so the drop is PTAT like n·UT. Drop 0.62, 0.8 and at most
       0.95 V at -40, 27 and 85 C. lvt latch input pair for a low input
       common mode.
     - ``decide`` prints ``out_cm_v`` and ``input_vds_v``. ``make
       crossed-corners`` runs the short benches at ss 1.62 V 85 C and four
       other crossings (``doc/records/crossed-corners.txt``).
   * - 2
     - Judged as mean ± 3 sigma of 30 samples, a 1.3 mV sigma with 0.5 mV
       systematic error fails each threshold row 12 to 19 % of the time. A
       150 kΩ ladder also drops 0.6 mV in the 100 Ω reference source.
     - serious
     - Sigma at most 1.0 mV (input devices W·L ≥ 160 µm², load bodies
       ≥ 50 µm², latch offset ≤ 3 mV behind a gain near 9), design to
       \|mean\| + 3.63 sigma ≤ 4 mV, ladder ≥ 400 kΩ with Kelvin taps.
     - ``thresholds`` rows with errors against the source and the pin;
       ``make mismatch300`` records 300 samples at tt and slow.
   * - 3
     - Detector fall budgeted as slew alone. With the low-pass needed for
       low ripple and the follower's exponential tail, the 200 to 100 mV
       step takes 47 to 61 ns at slow.
     - serious
     - Fall budgeted as slew plus tail plus filter, at most 40 ns. Discharge
       at least 7 mV/ns, ripple at most 1 mV, both pair-A gates counted on
       ``vdet``.
     - ``settle`` at slow prints ``ripple_mv`` too; ``make settle-corners``
       runs it at tt and fast.
   * - 4
     - Before the bias is up, each latch decides by its own offset and the
       tracker counts these decisions. (1, 1) was both a hold and a reset of
       the count.
     - serious
     - ``ready`` from the bias, brought out of the channel. The tracker holds
       its code and clears its count while ``ready`` is low. (1, 1) clears
       the count and is never a hold.
     - ``startup`` and ``channel`` check ``ready``. ``logic`` runs the
       tracker's bench with ``ready`` falling and rising mid-run and with
       (1, 1) pairs. ``make loop-records`` runs the whole channel with the
       tracker from 1 µs and 100 µs supply ramps at tt, slow and fast
       (``make loop-records-ramp-corners`` for the corners the review
       names), each with no failure.
   * - 5
     - ``lock`` fell only when the code stepped, so at code 0 or 127 a lost
       IF left it high.
     - serious
     - ``lock`` falls at the end of any run of eight ``up`` or ``down``.
     - ``logic`` holds the code at both rails with the IF lost and too
       strong. The planted fault ``tracker_rail_lock`` (``lock`` cleared only
       when the code moves) is caught by ``logic_bench``.
   * - 6
     - A dead bias passes. ``startup`` against its own final value reads
       0 µs, ``bias_loop`` at zero current reads a low loop gain, and a trip
       search pinned at a bracket end returns a plausible error.
     - serious
     - ``startup`` counts to 90 % of the design current and prints nothing
       if it never arrives. ``bias_loop`` checks its operating current first.
       ``thresholds`` checks that its bracket ends decide oppositely.
     - Planted fault ``no_startup``, caught by ``startup``.
   * - 7
     - The band is vref/90, so a reference away from 900 mV moves the
       thresholds away from ±10 mV.
     - moderate
     - ``decide`` and ``thresholds`` hold vref at 900 mV, ``channel`` judges
       against its own vref, and the datasheet states the band as a ratio.
     - ``make thresholds-vref`` runs ``thresholds`` at 0.8, 0.9 and 1.0 V.
   * - 8
     - The only transistor trip points were at tt and slow on the narrow
       range, and a model that took its offset from a trip search would agree
       by construction.
     - moderate
     - The ``model`` bench runs its own trip search of all four thresholds at
       every corner and takes its parameters from the blocks alone.
     - ``model_agreement`` at every corner. The planted fault
       ``half_hold_sink`` (the detector's hold sink at half width) moves the
       model's fall slew and level and is caught by ``fall`` of
       ``signoff/detector.toml``, the detector alone after a step down.
   * - 9
     - Noise taken with the preamps balanced reads 1.4 to 1.8 times low,
       because the pairs sit 10 or 40 mV off balance at the band edges.
     - moderate
     - ``noise`` holds ``vdet`` at each of the four trip points and adds the
       detector's share.
     - ``noise`` prints all four edges and the four parts of the worst.
   * - 10
     - The CPU estimate counted benches, not runs, and left out planted
       faults, which rerun their row at every corner.
     - moderate
     - A table of runs and CPU time for each bench, a search-based threshold
       bench, faults aimed at short rows.
     - ``.ci/run`` prints each run's time, each configuration's CPU time
       and the total wall time.
   * - 11
     - No row checks ``ready``. At ss and -40 C the PTAT current is 78 % of
       its 27 C value, so a current-good trip at 70 % that rises 15 % at cold
       never releases ``ready``, and the tracker holds its code for ever
       while every row passes.
     - serious
     - The current-good trip sits near half the local design current and
       tracks it. ``startup`` prints no figure unless ``ready`` stays low
       until the current and the detector have settled and then rises within
       100 µs. ``channel`` counts ``ready`` low at a judged decision as an
       error.
     - ``startup`` (``ready_us``) and ``channel``.
   * - 12
     - The row for decisions on extracted transistors can pass on schematic
       netlists, because nothing says that ``decide`` loads the extracted
       preamp, latch and ladder. A layout that couples a latch wire more to
       one preamp output moves a threshold by 6 mV with DRC and LVS clean.
     - serious
     - ``decide`` runs on the netlists extracted in the same run, fails when
       one is missing, and prints where each netlist came from.
     - ``decide`` and every other channel bench, through the ``layout`` keys
       of the preamp, latch and ladder in ``signoff/channel.toml``. The run
       fails when a GDS is missing, and its last line names the cells that are
       still schematic. ``preamp_pairs`` and ``latch_pairs`` print the
       extracted capacitance and clock coupling of each matched net pair.
   * - 13
     - At ff, 1.98 V, -40 C with low R and C, ``decide`` with a 0.2 ns
       largest step got 15 of 16 decisions wrong, and ``thresholds`` (1 ns)
       read up to 1.25 mV off. The latch regenerates in about 100 ps there.
     - serious (measurement)
     - ``decide``, ``switching`` and ``thresholds`` put a breakpoint every
       100 ps (``brkstep``) from 0.2 ns before to 3 ns after each rising
       clock edge, which holds the step near 10 ps while the latches
       regenerate, and allow 0.5 ns (``maxstep``) elsewhere. ``channel``
       keeps 50 ps throughout for its 500 MHz IF. Gear integration at 0.2
       and 0.1 ns was tried and moved the upper threshold by a step.
     - ``make step-check`` runs ``decide``, ``switching`` and
       ``thresholds`` at fast_cold as built and with both steps halved, and
       records both in ``doc/records/step-check.txt``. No decision changed,
       and the upper threshold moved by 0.08 mV (one step of the search).
   * - 14
     - The threshold staircase spanned ±1.875 mV about the static crossing,
       and the upper threshold at slow already used 1 mV of it.
     - serious (measurement)
     - ``thresholds`` first checks that 10 mV either side of each static
       crossing decides oppositely, then halves that 20 mV bracket eight
       times, one decision a cycle, to 0.08 mV. It prints the dynamic part of
       each offset (``upper_dynamic_mv``, ``lower_dynamic_mv``).
     - ``thresholds``, and its known-answer tests on stub cells.
   * - 15
     - The latch noise share came from assumed constants (gm/Id of 25.8 /V),
       while the latch input pair runs at about 7.4 /V.
     - moderate
     - ``noise`` times the latch's integration window in a transient at the
       same corner, biases a replica of the input device where the window is
       halfway, and takes its input-referred noise from ``.noise`` over a
       bandwidth of 1/(2T), with the density read where it is flat. The
       share is now 0.115 mV at tt and 0.141 mV at slow.
     - ``noise`` (``latch_mv``), and a known-answer test of the window and
       of its noise scaling on stub cells.
   * - 16
     - The latch kicks the preamp outputs by 0.35 V in common mode at each
       edge and ``vdet`` by 22 to 50 mV. The upper threshold at slow carried
       -1.0 mV of dynamic offset, and \|mean\| + 3.63 sigma was 4.6 mV.
     - serious
     - The drawn latch is mirror-symmetric with the clock on its axis, and
       its matched pairs differ by less than 0.02 fF. Six changes to the
       first preamp and the latch each traded one row for another (design
       notes, threshold budget). The kick is now removed at its cause by a
       second stage in the preamp (case 25).
     - ``thresholds`` on the extracted cells; ``preamp_pairs`` and
       ``latch_pairs``; the kick rows of case 25.
   * - 17
     - The detector gave 0.928 V at 200 mV peak at tt, against 0.900 V, and
       ``channel`` printed it only as text.
     - moderate
     - The PTAT resistor of the follower bias went from 2 x 71 to
       2 x 59 µm. ``channel`` prints the level as ``level_v``.
     - ``channel`` (``level_v``) at every corner of the configuration and at
       the crossed corners.
   * - 18
     - The preamps put 0.70 to 1.30 V on the latch, but the latch was
       characterised over 0.65 to 1.1 V from a 98 kΩ source, and
       ``latch.sp`` lost its figure when Q settled a few nV below zero.
     - moderate
     - The sentinel is -100 V. ``make latch-check`` covers 0.65 to 1.35 V at
       the five corners, through the preamp's own four load units, with a
       pair-A and a pair-B drain on each input.
     - ``make latch-check`` on the drawn latch: every ±10 mV decision right,
       at most 4.9 ns. It runs no mismatch, so the offset sigma over that
       range is not measured. ``latch_decision`` is the drawn latch's own
       row.
   * - 19
     - The band switches (W 1 µm, L 0.15 µm, standard Vt) barely conducted
       at ss, 1.62 V, -40 C. After ``wide`` rose the band read 1.16 to 1.60
       narrow edges for four cycles against 4.
     - serious
     - lvt switches, 4 µm NMOS and 8 µm PMOS. A larger ``vband`` decoupling
       cap was tried and dropped, because it slowed the band past half a
       cycle.
     - ``switching`` with the project's own row ``band_switching`` at every
       corner of the configuration; it also prints ``band_residual_edges``.
   * - 20
     - The wide-range thresholds were never run with mismatch, yet a
       tail-current ratio error moves a ±40 mV trip about 4.4 times as much
       as a ±10 mV one. On the 30 seeds of CI the wide lower threshold read
       4.33 mV at 3 sigma at tt.
     - serious
     - ``thresholds`` searches both ranges.
     - Rows of the project's own ``wide_upper_threshold`` and
       ``wide_lower_threshold``, 30 samples at tt and slow, from the same
       search runs as the narrow rows; the wide range in ``make
       mismatch300``, whose records at tt and slow are of this design
       (wide upper at slow 3.94 mV as \|mean\| + 3.63 sigma).
   * - 21
     - Noise was judged at tt and slow only, yet it grows with temperature,
       and at slow_hot the wide-range pairs sat at 0.077 V of Vds.
     - moderate
     - ``noise`` runs at every corner of the configuration and prints each
       band edge's gain.
     - The rows of the project's own ``noise_corners`` and
       ``noise_corners_stretch`` (printed, not gating) at all five corners.
   * - 22
     - ``settle`` loaded the detector with both preamps but not the
       latches, their clock or the wire, so it measured a ``vdet`` that the
       channel never has.
     - serious
     - ``settle`` loads the detector as in the channel, latches and clock
       included, and judges ``vdet`` at the decision instants.
     - ``settle`` (``settle_rise``, ``settle_fall``).
   * - 23
     - ``settle`` read its final value 290 ns after each step, while the
       detector's gate bias corner is near 3 µs, and the loop ran only 1 µs
       past lock.
     - serious
     - The ``drift`` bench reads the final value 15.09 µs after a step up,
       on the detector and bias alone with the preamp gates as load; the
       whole channel read the same shift within its numerical spread in
       2.5 times the time (design notes). The loop runs 10 µs past lock.
     - ``drift`` (``settle_long_shift`` within ±2 mV, a row of the
       project's own at tt and slow); ``loop``, whose CI row stops 1 µs past
       lock while ``make loop-records`` runs 10 µs past it.
   * - 24
     - Eleven benches included the standard cells from a fixed kit path,
       and four repeated the same breakpoint grid, detector filter copy and
       front end.
     - moderate
     - The decks take the kit from ``$PDK_ROOT`` and include each fixture
       from one file under ``benches/fixtures/``.
     - A clean-clone ``.ci/run`` with the kit reached through another
       ``PDK_ROOT`` path.
   * - 25
     - Waveforms of ``channel`` at tt: each clock edge moved both preamp
       outputs by 0.2 to 0.37 V in common mode, and through the pairs' gate
       capacitance ``vdet`` and ``vband`` by -18 to +23 mV, still 0.6 to
       2.1 mV off 12.5 ns later. It set the dynamic part of each threshold,
       the ripple and the systematic error, and the latch's own gain budget
       was missed (7.4 against 9).
     - serious
     - A second stage in the preamp: an nfet_01v8_lvt pair into divider
       loads that hold the latch inputs near 1.0 V, with MIM caps on its
       outputs and tail. The latch kick no longer reaches the first stage's
       outputs in strength, and the gain to the latch rose to 33 to 34.
       Six steps towards it are in the design notes.
     - ``channel`` (``kick_peak_mv`` within 5 mV and ``kick_residue_mv``
       within 0.1 mV, rows of the project's own at every corner; the
       residue is open in the pending list at fast and fast_cold);
       ``thresholds`` (``systematic_threshold`` within ±0.3 mV at tt and
       slow, no mismatch, and ``wide_systematic_threshold``, open in the
       pending list); ``preamp_gain``.
   * - 26
     - The latch's integrating nodes overshoot the supply at each rising
       edge by 0.25 V at tt and 0.45 V at fast.
     - moderate
     - The second stage's outputs brought it to 0.23 to 0.31 V. Two
       further changes in the latch did not reach 0.2 V (design notes).
     - ``latch_decision`` (``beyond_rails_v``, row ``beyond_rails``); open
       in the pending list.
   * - 27
     - The preamp's first-stage loads were interleaved P N P N, so the two
       loads did not share a centroid.
     - moderate
     - The loads are drawn D P N N P N P P N D, and the second stage's
       divider repeats P N N P N P P N, so a half turn of each array maps P
       onto N.
     - ``preamp_pairs`` (OUTP against OUTN and FIRST_P against FIRST_N,
       within ±0.1 fF) and LVS of the drawn preamp.
