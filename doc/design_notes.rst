Design notes
============

Each entry is a design failure met while the channel was built, with its
cause and the fix. Figures come from ``signoff sim`` runs on the schematics
unless a note says otherwise.

Detector
--------

Slow drift after an amplitude step
   The follower's gate charge moved the gate DC by 1 to 4 mV after each step,
   and with a 250 ns gate corner the drift sat inside the 2 mV settling band.
   A 5 pF coupling capacitor and a 3 µs gate corner keep the shift under
   0.5 mV.

PMOS mirror without headroom
   A pfet_01v8 at L = 2 µm needed 1.26 V of source-gate voltage. The stack
   mirror uses wide pfet_01v8_lvt devices at L = 4 µm.

Mirror ratios 13 to 30 % off
   Narrow single-finger devices did not ratio. Every ratioed mirror now uses
   equal-width fingers.

Fall limited by the follower's release
   The follower turns off softly (about 45 mV per e-fold at -40 C), so the
   fall is not set by the sink slew alone. The body is tied to VSS, which was
   about 10 % faster than a deep n-well tie, and the filter was split in two.

Ripple against settling
   One RC section could not give both 1 mV ripple and 60 ns settling. A
   two-section filter with the preamp gates as its last capacitor does.

Flicker noise of the mirrors
   W = 2 µm, L = 2 µm mirrors gave 180 µV of 1/f noise at ``vdet``. The
   mirrors are 16 µm long.

Level spread with the real bias
   The real bias current is PTAT over the resistor, not PTAT alone, and the
   lvt CTAT diode left -35/+34 mV across corners. A standard-Vt diode and a
   smaller PTAT term bring it to -6/+12 mV.

Level 28 mV above its centre
   At 200 mV peak the detector gave 0.928 V at tt against 0.900 V. The PTAT
   resistor went from 2 x 71 µm to 2 x 59 µm, which gives 0.8975 V at tt.

Preamp
------

Gain below its budget
   The lvt pairs reach a gain of 8.2 at tt and 7.6 at slow from ``vdet``,
   against a budget of 9. Measured by ``preamp_gain`` on the drawn preamp,
   with the real bias and a real latch as its load, the gain is 7.95 at tt
   and 7.40 at slow. The latch offset share is still about 0.3 mV at
   ``vdet``. Three changes were tried with ``preamp_gain`` on the
   schematic:

   1. Wider or shorter pair devices at the same area. 8.7 at best.
   2. Each pair's body tied to its own source, as an isolated p-well would
      give, to remove the body effect. 7.82 at tt and 7.32 at slow, no
      better, so the slope factor is not what limits the gain.
   3. Loads 20 % longer (four units of 52 µm). 9.10 at tt and 8.48 at slow,
      but at ss, 1.62 V, 85 C the output common mode fell to 0.53 V and the
      gain to 6.10, against 0.70 V and 7.87 as built, below the 0.65 V
      budget for the latch input.

   The drop across the loads is set by the headroom at 1.62 V and 85 C, so
   the first stage stays near 8. The second stage that removes the latch
   kick (below) brings the preamp to 34.4 at tt and 33.0 at slow on the
   drawn cell, so the row is met.

Latch kick through the soft gates
   At tt, with the preamp, latch and ladder extracted, each rising clock edge
   pulled both preamp outputs down by 0.20 to 0.28 V and each falling edge
   pushed them up by 0.30 to 0.37 V. Through the pair-A and pair-B gate
   capacitance that moved ``vdet`` by -17.7 and +22.6 mV and ``vband`` by
   -16.6 and +21.1 mV, and 12.5 ns after the edge they were still 0.6 to
   2.1 mV off. ``vref`` moved by -12 and +8 mV but recovered within a
   nanosecond through its 100 Ω source. The charge comes from the latch's
   input devices: at the rising edge the tail falls from about 0.75 V and
   the devices draw their channel charge from the gates, and in precharge
   the drains and the tail rise again and push it back. The first stage's
   44 kΩ loads could not hold the outputs against it. These changes were
   tried on the extracted first stage, with a second stage written in SPICE,
   in a copy of ``channel`` at tt (and at five corners where noted):

   1. A second nfet_01v8_lvt pair (8/3 µm) into 89 kΩ to VDD at 18 µA.
      ``vdet`` moved -1.3 and +2.0 mV, but the stage steered fully into
      one side, whose drain fell to 0.43 V and left the device in triode,
      so the kick reached the first stage through its channel (21 to 46 mV).
   2. The same at 9 µA with pairs of 4 µm. ``vdet`` moved at most 0.6 mV,
      but the high output sat at 1.72 V, and the latch pumped it to 2.73 V
      at the falling edge: with little capacitance behind a high resistance,
      the latch input follows its own tail up through the gate-source
      capacitance.
   3. Diode-connected PMOS loads. The side whose device is off floated up
      and was pumped to 2.46 V, where the drain junction clamped it, and the
      common mode sat at 0.24 to 0.65 V.
   4. Resistors to VDD with 150 to 300 fF on each output. ``vdet`` moved at
      most 0.5 mV, but the high output still reached 2.07 to 2.29 V.
   5. Divider loads (92.5 kΩ to VDD over 278 kΩ to VSS, a 1.35 V source of
      69 kΩ) at 9 µA, with 100 fF on each output and 200 fF on the second
      tail. The outputs stay within 0.35 V of about 1.0 V, so no node floats
      high and no device leaves saturation, and the kick at ``vdet`` fell to
      0.75 mV at fast and fast_cold. With all five blocks extracted,
      ``decide`` then got one decision wrong at slow and two at slow_hot:
      after a reversal from -1.5 to +1.5 band edges the second stage's
      outputs still crossed at the next decision, 47 ns later, because 9 µA
      slewed 200 fF of output and the 69 kΩ loads recovered with about
      15 ns.
   6. The same at twice the current into half the loads (46 kΩ over 139 kΩ,
      35 kΩ Thevenin, 18 µA). Built. The kick at ``vdet`` is unchanged, and
      the reversal settles before the next decision.

   The second stage lifts the gain from ``vdet`` to the latch from about 8
   to 33 to 34 on the drawn preamp and divides the latch's offset and noise
   by it. It costs 72 µA in both preamps, so the power at tt is 0.42 mW
   against the plan's 0.3 mW budget (the 0.8 mW row is met).

Kick residue at fast
   With all five blocks extracted, 12.5 ns after a clock edge ``vdet`` and
   ``vband`` are within 0.06 to 0.08 mV of their settled line at tt, slow
   and slow_hot, but 0.107 mV at fast and 0.110 mV at fast_cold, against
   0.1 mV. The peak at the edge is about 1 mV, and ``vdet`` returns through
   the detector's own filter, so about a tenth of it is left. Copies of
   ``channel`` at fast with the second stage written in SPICE on the
   extracted first stage changed the second stage four ways: 100 fF on each
   output and 200 fF on its tail at 9 µA, the same at 18 µA into half the
   loads, 150 fF on each output, and 200 fF with 400 fF on the tail. The
   residue moved by less than 0.01 mV among them. A copy with the detector
   on a bias cell of its own read the same, so the path is not the shared
   bias. The row stays open in the pending list with its best figure.

Output common mode low with the real bias
   The bias sets 4.6 µA rather than 4 µA at tt, so the 94 kΩ loads dropped
   0.9 V. The loads were cut to match the tail current the bias sets.

Latch kickback left a dynamic offset
   At slow every threshold trip sat at the end of its search window, 1.75 mV
   inside the static crossing. The latch kicks the preamp outputs by up to
   0.3 V at each clock edge, and with 84 kΩ loads (about 15 ns) the kick had
   not died out at the next decision. The tails now carry twice the current
   into 44 kΩ loads at the same drop, which halves the time constant. The
   dynamic part of the offset is now 0 to 1 mV.

Bias
----

Start-up that never turned off
   A 0.42/20 µm pull-up with its gate on VSS sourced more than the pull-down
   could sink and kept injecting 8 µA. The pull-up is now three 0.42/8 µm
   devices gated from the NMOS gate line, against a 4 µm pull-down.

No model for a long pull-up
   A pfet_01v8 of 0.42/20 µm stops the ss simulation (Pclm not positive).
   The long device is three of L = 8 µm in series.

READY followed the supply early in the ramp
   The output stage turned on before the first inverter could hold it. The
   first inverter uses an lvt PMOS, and the output an hvt pull-up with an lvt
   pull-down.

READY with the outputs out of headroom
   At fast on the 100 µs ramp READY rose at 0.6 V of supply with 1 µA
   flowing. A headroom check on the output mirrors now holds the delay
   capacitor in reset.

READY before the detector had settled
   With the detector in the ``startup`` bench, READY rose 17 µs after the
   supply on the 1 µs ramp while ``vdet`` settled after 22 µs. The delay
   current is now 45 nA into 1 pF, and READY follows settling by a margin of
   1.4 (fast) to 2.8 (slow). A ramp detector also holds READY while the
   supply still rises.

Current-good trip too low
   A 1.5 times PMOS copy tripped at 0.4 of the current. An exact copy of the
   core branch with 1.75 times the resistor trips at 0.50 to 0.54 of the
   local current at every corner.

Mirror mismatch
   Lvt mirrors at L = 2 µm gave 8.5 % sigma at slow. L = 8 µm gave 3 % but
   16 µs start-up at slow. L = 4 µm gives 4.4 % and 1.5 µs.

Latch
-----

Hysteresis from the SR latch load
   With the NAND SR latch on the regenerating nodes, hysteresis was ±2 mV,
   because the NAND input load depends on the held state. Two minimum
   inverters a side bring it to ±0.14 mV.

Offset near its limit
   The first sigma was 2.9 mV, partly from the same NAND load. The buffers
   and a cross-coupled NMOS pair of 2/0.5 µm bring it to 2.0 to 2.3 mV.

Slow decision at low common mode
   At slow and 0.65 V the decision took 8 ns, because the edge kick drops the
   input common mode by 110 mV. The input pair W/L went from 6.7 to 27 at the
   same area, for 7.5 ns.

Offset from the drawn latch
   The first drawn latch decided 1 mV inputs the wrong way, from about
   1 to 1.5 mV of offset. Every matched pair differed by a few hundredths of
   a femtofarad (0.03 fF more from LATCH_P to EVAL, 0.1 fF on the inputs at
   first). Grounded shields beside both input tracks brought the inputs to
   0.017 fF. The clock buffer is not yet mirror-symmetric, and 1 mV at the
   latch is 0.13 mV at ``vdet``. The latch's own row is set at 7 mV, which
   is 1 mV at ``vdet`` behind the least preamp gain.

Nodes beyond the rails
   The latch's integrating nodes rise above the supply at each rising edge,
   by 0.45 V at fast behind the first-stage loads. Behind the second stage
   it is 0.23 to 0.31 V over the five corners (``latch_decision``,
   ``beyond_rails_v``, worst at fast on ``drain_p``), against 0.2 V. The
   waveform at fast shows ``latch_p`` and ``latch_n`` lifted by the
   ``eval`` edge (1.19 fF of extracted coupling each) and the drains
   following through the cross-coupled NMOS. Two changes were tried on the
   extracted latch at fast: half the width in the ``eval`` driver (0.285 V,
   and a slower edge), and 1 to 2 fF from ``clkb`` to each latch node to
   cancel the ``eval`` charge (0.289 and 0.297 V). Neither reaches 0.2 V, so
   the figure stays open in the pending list.

Ladder
------

Band switches nearly open at slow
   Standard-Vt switches of 1 µm passing 0.9 V barely conducted at ss,
   1.62 V, -40 C, and the band took four cycles to settle after ``wide``
   changed. lvt switches of 4 µm (NMOS) and 8 µm (PMOS) settle it within the
   half cycle before the next decision. What is left of the settling is the
   tap's Thevenin resistance (about 20 kΩ for TAP4) into the pair-B gates,
   which a larger switch does not shorten.

Thresholds
----------

Kickback against the threshold budget
   The design budget is \|mean\| + 3.63 sigma ≤ 4 mV on each threshold at
   tt and slow. With sigma near 0.92 mV, the mean must stay within 0.66 mV.
   On the schematics the upper threshold at slow sat at -1.13 mV, of which
   -0.95 mV was dynamic. Waveforms at the static crossing show why: the latch
   edge pulls both preamp outputs down by about 0.2 V within a nanosecond,
   and the upper preamp has both soft gate nodes (``vdet`` behind the
   detector filter and ``vband`` behind its tap) on the OUTN side, so OUTN
   is bootstrapped through the pair's gate-drain capacitance and falls
   further. The latch then sees about +10 mV while it decides. The lower
   preamp has one soft node on each side. These changes were tried, each
   with ``thresholds`` at slow (and tt where noted) on the schematics:

   1. Twice the tail current into half the load, in the first cut. The
      dynamic part fell from about 1.75 mV to 0 to 1 mV.
   2. 150 fF on each preamp output, or 200 fF and 500 fF between them. The
      upper threshold improved by 0.13 to 0.25 mV, but the lower one moved
      from +0.31 to between +0.94 and +1.06 mV.
   3. A 20 x 20 µm ``vband`` decoupling cap. Upper -0.87 mV, lower -0.11 mV.
      It slowed the band after a range change to a time constant near
      44 ns, so the band was still one narrow edge off at the first decision
      at slow and hot, and ``switching`` counted an error. Dropped.
   4. Pair devices of 100/3.2 µm instead of 100/1.6 µm, for twice the area
      and a sigma near 0.76 mV. With a 20 x 20 µm ``vband`` cap the means
      were -0.62 and +0.27 mV, but the larger pair-A gates slowed the
      detector to a 76 ns fall at slow (66 ns with its output resistor
      halved), against 60 ns. Dropped.
   5. Charge cancellation in the latch: a dummy lvt device on each input
      with its source and drain on EVAL, which releases its channel charge
      as the input pair draws its own. At slow, W of 2.5, 5, 10 and 20 µm
      moved the upper threshold to -0.43, +0.07, +0.57 and +0.67 mV. At tt,
      5 µm already over-cancelled (+0.85 mV upper, -0.63 mV lower). No size
      held both corners, so it was not built.
   6. A latch input pair of half the area. The upper threshold improved by
      0.25 mV, while the latch's own offset rose by 40 %.

   On the extracted cells the nominal means were -0.55 and -0.64 mV at tt,
   and -0.03 and -0.82 mV at slow, so the lower threshold at slow set the
   budget: 4.14 mV over 30 samples and 4.06 mV over 300. The preamp's
   second stage (Preamp, latch kick through the soft gates) removed the
   kick at its cause. With all five blocks extracted the dynamic part is
   one search step (0.04 mV), and over the 30 samples of CI \|mean\| +
   3.63 sigma is at most 3.95 mV (upper threshold, tt).

Benches
-------

Decisions unresolved at fast and cold
   With a 0.2 ns largest step, ``decide`` got 15 of 16 decisions wrong at
   ff, 1.98 V, -40 C. Gear integration at 0.2 ns and 0.1 ns still moved the
   upper threshold there by a search step against 50 ps, and on the
   extracted cells 50 ps and 25 ps differed by 0.16 mV. A uniform 50 ps step
   also made ``thresholds`` take about 80 s of CPU a run on the extracted
   cells. The decision benches now place a breakpoint every 100 ps through
   the first 3 ns after each rising edge, where ngspice holds the step near
   a tenth of the breakpoint spacing, and allow 0.5 ns elsewhere. That run
   takes about 18 s, and halving both steps moves the upper threshold at
   fast_cold by 0.08 mV and changes no decision.

Threshold search window
   The staircase covered ±1.875 mV about the static crossing. The search now
   checks ±10 mV for opposite decisions, then bisects. It runs in one
   transient that stops after each decision, sets the next level and
   resumes, so a threshold costs ten cycles rather than the 24 of a
   three-pass staircase.

Latch noise from constants
   The latch share assumed gm/Id of 25.8 /V. The ``noise`` bench now times
   the integration window in a transient at the corner (0.15 ns at tt and
   0.20 ns at slow, from the tail switch turning on to the drains 0.4 V below
   their peak) and takes the input pair's noise from ``.noise`` at the bias
   it has halfway through. The edge lifts the drains about 0.4 V above the
   supply, so the fall is counted from the peak. Read at 1/(2T) itself, in
   the gigahertz, the input-referred density falls away (to a fifth at
   3 GHz), because the gate then reaches the drain through its capacitances
   as well as through gm, and the share came out three times low. It is read
   a decade lower, where the density is flat from 1 MHz to 300 MHz. The
   share was 0.84 mV at the latch input at slow, 0.14 mV at ``vdet``, against
   a budget of 0.1 mV for that part. Behind the preamp's second stage it is
   0.03 mV, and the total is 0.16 mV at tt.

Kick residue read against a drifting detector
   ``channel`` reads the kick in its calibration run, 350 to 450 ns after
   the start, where the detector is still settling from its operating point
   towards its 3 µs gate corner. With both latches removed, a copy of the
   run at fast still read 0.44 mV 12.5 ns after each edge, all of it drift.
   The residue is now read against the straight line through the settled
   values before the edge and before the next one, and the known-answer
   test adds a drift of 10 mV/µs that must not reach it.

Switching bench that tested the preamp instead
   The first ``switching`` bench stepped ``vdet`` by 75 mV at the same edge
   as a change of range, from a level that held the lower preamp 0.53 V into
   saturation the other way. At slow and hot its output was still
   recovering at the next decision, while the band had settled to 1 mV. The
   levels are now ordered so that no change reverses a preamp out of
   saturation, and the bench prints how far the band still was from its
   settled value at the first decision.

Sentinel below zero
   ``latch.sp`` took any negative Q as a failed measure, and Q settles a few
   nV below zero. The sentinel is now -100 V.

Static sweep in gmin steps
   Every point of the static sweep in ``thresholds`` needed gmin stepping,
   so the 301 points of a 0.2 mV sweep took 65 s of a 97 s run, and the 60
   sample runs took 7637 s of the 12283 s that the channel's CI run of
   1bb7641 simulated. The sweep now steps 1 mV. On the first six samples at
   slow the crossings moved by at most 1 µV and the trips by 0.001 mV
   against that run, and a run takes about 55 s.

   The gmin stepping comes from the HSPICE compatibility mode that the
   kit's ngspice start-up file sets (``ngbehavior=hsa``) and that
   ``signoff`` runs under. Run without it, the same deck needed gmin
   stepping at 8 of its 123 DC points and took 7 s for them against 46 s,
   and its whole run took 42 s of CPU against 117 s. The deck now finds
   each crossing from four DC points, the line through the preamp's output
   at the ideal edge and 1 mV above it and then the line through 0.25 mV
   either side of that estimate. At tt and slow, with and without
   mismatch (six runs, all five blocks extracted), the crossings matched
   the 1 mV sweep's interpolated crossings of the CI run of c6e1f39 to
   1 µV, and a sample took 65 s against 90 to 205 s in that run.

A staircase source swept in DC
   A B-source's ``time`` is the swept value in a ``.dc`` sweep, so the
   threshold staircase put ``vdet`` at -2 kV. The staircase is gated off by a
   parameter during the sweep.

First decision after the operating point
   The first decision of a transient often came out high whatever the input,
   so 7 of 60 threshold searches failed their bracket check. The staircase
   repeats its first level, and the first cycle is not judged.

ngspice control language
   In ``let``, ``<`` and ``>`` redirect output, and ``compose`` reads
   ``1.5 -0.5`` as a difference. The benches use ``lt`` and ``gt``, and
   negative values in parentheses. A ``pulse`` with an eighth argument took it
   as a pulse count of zero, and the clock never ran.

Noise analysis with a save list
   ``.noise`` saves nothing when a ``save`` line lists node voltages only, so
   the noise bench saves everything.

A failed measure voids a run
   A measure that finds no crossing makes ``signoff`` discard the run. The
   ``startup`` and ``settle`` benches take times from vector masks, and the
   decision benches read each sample against a sentinel value.

Settling against a near final value
   ``settle`` takes the final value 290 to 300 ns after each step, so a
   drift slower than that is not counted. The detector's 3 µs gate corner
   keeps its drift after a step under 0.5 mV, which is inside the 2 mV band.
   A long case read the shift from 290 ns to 15 µs after a step up
   (``settle_long_shift``) in the whole channel. At a 50 ps largest step
   that run did not finish within 30 minutes, so it ran at 100 ps, at tt
   and slow, in 15 minutes a run. The figure depends on the time step more
   than the level does. At tt, all five blocks extracted, period averages
   of vdet gave -1.16 mV at 100 ps, +1.18 mV at 200 ps and -1.45 mV at
   400 ps (trapezoidal), and -1.24, -0.91 and +1.63 mV at 50, 100 and
   200 ps (Gear). A step that divides the 2 ns carrier period ten times
   reads a level 1.5 to 2.5 mV off the others. The row now reads the
   ``drift`` bench, the extracted detector and bias alone with the preamp
   gates as a 1.8 pF load. At tt it read -0.97, -1.32 and -0.91 mV at
   100, 50 and 25 ps with the default solver, and -1.14 mV at 100 ps with
   KLU, as the bench runs (-0.86 mV at slow). Its 100 ps run takes 6
   minutes. The channel's clock kick is the same before and after the
   step, so it drops out of the shift; at 100 ps the detector alone and
   the whole channel read -1.14 and -1.16 mV. The figure carries about
   ±0.4 mV of numerical uncertainty, and the step must not be coarsened.

Startup times read on the run's own time points
   ``startup`` reads the supply and current crossings on the transient's
   own points, which are 0.11 µs apart on the 100 µs ramp, so a time can
   read up to 0.22 µs short there. Its known-answer test allows for that.

Runs that stopped once and passed when repeated
   Under a fully loaded machine two runs failed once and passed when the
   same deck was run again. One threshold sample at tt resumed after its
   stop at 1.798 µs and ran to the end without stopping at 1.898 µs, so
   the search refused it. The model bench's noise deck at fast ended
   after its operating point, with no message. The cause is not found. A
   failed run is never counted as a figure, so either would fail CI rather
   than pass it.

Planted faults on drawn cells
   Once the detector and the bias were drawn, the channel benches
   simulate them as extracted, so a fault that patched only a schematic
   left the simulated circuit as it was. ``half_hold_sink`` and
   ``no_startup`` now make the same slip in the layout script too, and
   each is built with ``make netlist layout``. The clean-clone run of
   be25c86 showed it: the old ``no_startup`` patch no longer applied to
   the bias schematic, and with its schematic part alone ``startup`` still
   passed at tt. With both parts the patched bias passes DRC and LVS, and
   ``startup`` at tt reads 1 nA and prints no start-up time.

CI over its time
   The clean-clone CI of be25c86 took 68 minutes and 346 CPU minutes
   against 30 and 200. Run alone on an idle machine, or eight at a time,
   a threshold sample took 77 s against 110 to 164 s in that CI, where
   other simulations ran beside it; the channel, the loop and the long
   settling case took 400, 474 and 969 s at tt. The rest came from steps
   finer than the figures need, a search longer than its offsets need,
   and configurations signed off one after another. The fixes, each
   checked against the run before it on the same extracted cells:

   - ``thresholds`` and ``decide`` hold each level between decisions, so
     they step 2 ns outside the breakpoint grid (0.5 ns before): the same
     decisions and figures to 1 µV, in 0.7 of the time.
   - ``thresholds`` brackets each search ±1.25 mV about the static
     crossing instead of ±10 mV, with five halvings to the same 0.08 mV.
     The latch and the kick had moved a trip at most 0.12 mV from the
     static crossing in that CI's 62 runs. The wide bracket's first 10 mV
     steps had moved later decisions: in the second tt sample the old
     search read the lower thresholds 0.16 mV above the new one, and a
     search that holds each level for three cycles agreed with the new
     one to a step. The two check decisions at the ends of each bracket
     then gave way to a test that each end moved, so a sample takes 23
     decisions instead of 43; on six runs at tt and slow the results moved
     by at most one step. Searching both thresholds of a range at once,
     through a source in series with each preamp's input, was tried and
     not kept: it put both preamps at their trips at once, which the
     channel never does, and an ideal source between the blocks.
   - ``channel`` runs its seven cases at 100 ps with the decision
     breakpoint grid of the loop bench, and reads the kick, the ripple
     and the kick over a cycle in its 50 ps calibration run. ``settle``
     runs at 100 ps: at slow its times were 47.15 and 52.63 ns against
     47.05 and 52.62 ns at 50 ps.
   - ``loop`` and ``channel`` solve with KLU: 365 s against 474 s and
     203 s against 236 s at tt, with the same lock, decisions and kick.
   - The long settling case is the ``drift`` bench (see "Settling against
     a near final value").
   - ``half_hold_sink`` is caught by the detector's own ``detector_step``
     bench, the detector and bias alone, in 20 s a run: the fault reads
     83.7 ns at slow against 58.5 ns as drawn (row ``fall``, 60 ns). In
     the channel it needed the 6-minute ``settle`` run after the rebuild.
   - ``.ci/run`` signs off the six configurations at once and runs the
     tests beside them at a lower priority.

   The clean-clone CI of c6e1f39, with all of these but the four-point
   crossings and the bracket test, took 2550 s of wall time and 306 CPU
   minutes, 284 of them in the channel configuration. Its decks ran 1.3
   to 2.7 times slower than the timings above, which were taken without
   the kit's compatibility mode (see "Static sweep in gmin steps"); the
   threshold samples alone took 8400 s. With the four-point crossings
   and the loop and drift rows listed first among the channel's own rows,
   the clean-clone CI of 555087f took 2018 s and 255 CPU minutes: the
   threshold samples 5403 s, the loop 3028 s, the channel 1618 s, the
   model 1541 s, the drift 883 s and the settling run 613 s of run time,
   and the tests 967 s of CPU beside them. With the bracket test in the
   threshold and model searches, the clean-clone CI of 639c9b8 took
   1746 s and 216 CPU minutes: the threshold runs 3549 s and the model
   992 s. The wall time is within the 30 minutes; the CPU is not within
   the 200 minutes, and the loop (3044 s) and the channel (1607 s) are
   now the largest runs after the threshold samples.

   Two clean-clone runs of a2812bc took 524 s and 500 s of wall time
   and 66 and 63 CPU minutes, 58 and 55 of them in the channel
   configuration, within the 30 minutes, 200 minutes and 90 minutes
   asked for. A threshold sample took about 16 s against 57 s in the run
   of 639c9b8, and a loop corner about 170 s against 610 s, with the same
   figures. The channel's decks did not change between the two commits,
   so the host made the difference, though its cause was not traced. A
   2-core or slower machine can miss the 200 minutes again.

Second transient in a co-simulated deck
   With the tracker in Icarus through ``d_cosim``, a second ``tran`` in the
   same ngspice process hangs. ``loop`` therefore calibrates the reference
   in the same transient: it stops at 300 ns, sets the reference to the
   detector level measured over the last 50 ns, and resumes.

Truncation tolerance under XSPICE
   With a ``d_cosim`` instance in the deck, ngspice cuts the truncation
   tolerance to 1, and ``loop`` took 365 s at tt. ``.options xtrtol=7``
   keeps the default that the other benches use. The detector level moved
   by less than 0.1 mV and the run took 283 s.

Reset from time zero
   Icarus misses a reset that is already low at time zero, so the tracker
   came out of it unknown. The bench's reset falls at 1 ns.

Time step of the closed loop
   A 200 ps largest step moved the detector level by 0.7 mV against 50 ps
   and changed the final code at tt from 60 to 59. 100 ps, with the
   decision breakpoints of the other benches, moves it by 0.02 mV at tt and
   0.09 mV at fast_cold.

Ready long after a supply ramp
   After a ramp from zero, ``ready`` rises 26 to 77 µs later, once the
   detector has settled, so a run limit of 11 µs ended the 1 µs ramp case
   before the loop could start. The ramp cases now run for the ramp plus
   120 µs.

Breakpoints on the clock's own corners
   ``loop`` places a breakpoint every 100 ps from 49.8 ns after each period
   start, so two of them fall on the clock source's corners at 50 ns and
   51 ns. In runs longer than 61 µs (the 1 µs ramp at slow, the 100 µs ramp
   at tt) both stopped at exactly 61.35 µs on a time step too small, at
   the clock source, whatever the corner. The 1 µs ramp at slow then ran
   through on a 90 ps grid, which misses those two corners. The 100 µs ramp
   on that grid, at a 200 ps largest step, stopped at 122.1 µs, on a period
   boundary, where the grid's repeat and a corner of the clock source both
   fall at 100 ns.

   Delaying the whole 100 ps grid by 50 ps keeps every point off the clock
   source's corners. Copies of the deck run for the first 3 µs of the
   100 µs ramp at a 100 ps largest step still stopped on a time step too
   small, always at the first point of a period's grid: at 2.15 µs, and at
   1.95 to 2.55 µs with gear integration, an ITL4 of 100, a 1 TΩ shunt on
   every node, or the same grid from nine pulse sources. Just before the
   stop, the clock source's current changed sign at every 100 ps step
   (±12 nA), with the bench supply near 45 mV. Without the grid, or with
   the pulse grid and a clock scaled by the bench supply, the run passed
   3 µs; the whole run without the grid was stopped unfinished after 67
   minutes of CPU, to free the machine. At a 200 ps largest step, the
   delayed grid ran the whole 100 µs ramp to lock (``make
   loop-records-100u``, 97 minutes of CPU), and that is the record. The
   cause of the stops at 100 ps is not found. CI's runs of about 5 µs take
   the 100 ps grid without a delay, and have not stopped.

Model
-----

Kickback that the blocks alone do not show
   The model takes the latch offset from the latch alone, driven from the
   preamp's output impedance. On the transistors, the latch edge also kicks
   ``vdet`` and ``vband`` through the preamps, which moves each threshold by
   a few tenths of a millivolt (the dynamic part that ``thresholds``
   prints). The model's thresholds therefore sit 0.3 to 0.6 mV off the
   transistors' on three edges at fast_cold. The largest gap is on the
   lower edge of the wide range, whose ``vband`` comes from the four-unit
   tap: 1.33 mV at fast_cold against the 1.5 mV limit, and under 1.1 mV
   elsewhere. A kickback term measured on blocks would close it. It is not
   modelled yet.

Second stage in the model
   With the second stage in the preamp, a pair's transfer read at the
   preamp output is the product of two compressions, and the sum of two such
   tanh curves cannot hold a ±40 mV threshold. The model bench now fits the
   pairs on the first stage's outputs (``first_p``, ``first_n``) and the
   second stage on its own, from the same staircase. At 40 ns a step the
   second stage had not settled, so the two sweeps, which pass zero in
   opposite directions, disagreed by 20 mV at the crossing and the fit put
   a 4 mV offset on a symmetric stage. At 80 ns a step the offset is
   0.15 mV and the model agrees with the transistors within 0.12 mV at tt
   (schematic second stage).

Bracket of the model's transistor search
   The ``model`` bench searched each transistor threshold within ±5 mV of
   its ideal edge, where ``thresholds`` used ±10 mV about the static
   crossing. Narrowing the bracket from ±10 to ±5 mV moved the slow result
   by 0.16 mV, two steps of the search: large first steps move later
   decisions (see "CI over its time"). Both searches now halve a ±1.25 mV
   bracket five times with no check decisions, ``thresholds`` about the
   static crossing and ``model`` about the ideal edge, and each fails when
   a bracket never moved at one end.

Preamp transfer from a DC sweep
   A ``.dc`` sweep of the preamp took about 30 s, because the bias cell's
   start-up nodes need about 95 Newton iterations at each point. The model
   bench sweeps each pair with a 5 mV transient staircase instead.

Tracker
-------

Unknown inputs in the reset test
   The reset test drives ``up``, ``down`` and ``ready`` with unknown and
   changing values around each reset and counts every cycle with an unknown
   ``code`` or ``lock`` bit. It runs the RTL in Icarus, which takes an
   unknown condition in an ``if`` as false, so an unknown ``ready`` reads as
   high and an unknown pair as a hold. The test therefore catches a register
   that reset misses (``lock`` left out gave 3 unknown cycles, ``code`` left
   out 4526), but it cannot show an unknown input spreading into the state.
   A gate-level run of the routed netlist would; it is not run.

