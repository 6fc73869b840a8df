# Window comparator channel

This is a triple-state window comparator channel on SKY130 at 1.8 V, for the
link-tracking loop of a mm-wave transceiver. It detects the envelope of one
element's 500 MHz IF and, on every rising edge of a 10 MHz clock, reports
whether the detected level lies above, below or inside a dead band around a
reference near 900 mV. The band is vref/90 (±10 mV at 900 mV) or 4·vref/90
(±40 mV), chosen by the `wide` pin. The band is set by a resistor ratio and
by a double-pair preamp whose two pairs cross where `vdet - vref` equals
`vref - vband`, so it needs no trim. A second stage in each preamp keeps the
latch's clock kick off the soft `vdet` and `vband` nodes and lifts the gain
to the latch to about 33. A tracker in SystemVerilog (`rtl/tracker.sv`)
filters the decisions over eight cycles and steps a 7-bit gain code with a
lock flag, and `model/` holds a timed real-number model of the channel. The
datasheet, `doc/datasheet.rst`, describes its use and gives every figure.

```
 if_in ─┤├─ detector ── vdet ──┬──────────────┐
        (AC)  (SF peak + RC)   │              │
 vref ───────────┬─────────────┼───────┐      │
                 │          ┌──┴───────┴─┐  ┌─┴──────────┐
               ladder ─vband┤ preamp hi  │  │ preamp lo  │
             (vref/90 or    │ 2 stages   │  │ 2 stages   │
              4·vref/90)    └─────┬──────┘  └─────┬──────┘
 wide ───────────┘             latch hi        latch lo    ── clk
                                  │ up            │ down
 bias (PTAT beta multiplier, start-up, ready) feeds detector and preamps
```

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 V to 1.98 V |
| `if_in` | input | IF, AC-coupled inside, 50 Ω source |
| `vref` | input | reference near 900 mV, 100 Ω source |
| `clk` | input | 10 MHz decision clock, decisions on the rising edge |
| `wide` | input | low for the vref/90 band, high for 4·vref/90 |
| `up`, `down` | output | (1, 0) above the band, (0, 1) below, (0, 0) inside, held until the next rising edge |
| `ready` | output | high once the bias current and the detector have settled |

## Results

The datasheet (`doc/datasheet.rst`) lists every row with its worst figure,
where it was met and what it was simulated on. Its table and the one below
come from the whole sign-off, `signoff run` on every configuration as
`.ci/run` ran it on a clean clone of commit 639c9b8, with the kit reached
through a `PDK_ROOT` other than its install path. It ended SIGNOFF PASS on
the preamp, ladder, detector and bias, and SIGNOFF OPEN on the channel and
the latch, whose failing rows are all on the pending list. All 100 tests
passed. The run took 1746 s of wall time and 216 minutes of CPU on 8 cores,
with the six configurations and the tests running side by side. Two
clean-clone runs of a2812bc on a later session's machine, with the same
circuits and benches, ended with the same verdicts and open figures in
524 s and 500 s of wall time and 66 and 63 minutes of CPU, 58 and 55 of
them in the channel configuration. All five
analog blocks (detector, ladder, preamp, latch and bias) are drawn, and every
bench simulates their netlists as extracted from the layout (capacitance
only). Only the wire loads between the blocks in `netlist/channel.spice`
remain estimates. Rows without a named corner run at five corners: tt, slow
(ss, 1.62 V, -40 C), fast (ff, 1.98 V, 85 C), slow_hot (ss, 1.62 V, 85 C)
and fast_cold (ff, 1.98 V, -40 C).

| Row | Limit | Worst | Where |
|---|---|---|---|
| Wrong decisions of the whole channel | 0 | 0 | every corner |
| Wrong decisions at 1.5 and 0.5 band edges, both ranges | 0 | 0 | every corner |
| Upper threshold error, 3 sigma of 30 samples | ±5 mV | -3.27 mV | tt |
| Lower threshold error, 3 sigma of 30 samples | ±5 mV | -2.86 mV | tt |
| Wide upper and lower threshold errors, 3 sigma of 30 samples (own rows) | ±5 mV | -3.60 mV, -3.47 mV | slow |
| Systematic threshold error, no mismatch, ±10 mV range (own row) | ±0.3 mV | -0.22 mV | tt |
| Systematic threshold error, no mismatch, ±40 mV range (own row) | ±0.3 mV | -0.33 mV, open | tt |
| Clock kick on `vdet` or `vband`, peak (own row) | 5 mV | 1.05 mV | fast_cold |
| Clock kick left 12.5 ns after an edge (own row) | 0.1 mV | 0.111 mV, open | fast_cold |
| Input-referred noise at `vdet` (estimate from `.noise`) | 0.6 mV (stretch 0.3 mV) | 0.159 mV at tt and slow, 0.176 mV at all five | tt, fast |
| Detector settling after a 6 dB step up, and down | 60 ns | 47.2 ns, 52.6 ns | slow |
| Detector alone, settling after a 6 dB step down (own row) | 60 ns | 58.5 ns | slow |
| Detector shift from 290 ns to 15 µs after a step up, detector alone (own row) | ±2 mV | -1.14 mV | tt |
| Power | 0.8 mW | 0.422 mW | tt |
| Preamp gain from `vdet`, drawn preamp | 9 | 33.0 | slow |
| Bias start-up | 10 µs | 2.53 µs | slow |
| Bias loop gain | -3 dB | -7.56 dB | slow |
| Model against transistor thresholds | 1.5 mV | 0.53 mV | slow_hot |
| Full-scale 127-code slew to lock (model) | 104 µs | 102.45 µs | every corner |
| Closed loop on transistors from 1.5 dB above (own row) | 0 failures | 0 (lock after 40 cycles, code 60) | every corner |
| Tracker bench failures, reset unknowns | 0, 0 | 0, 0 | RTL |
| Tracker flow: violations, setup and hold slack at slow and fast, 5 % derate | 0, ≥ 0, ≥ 0 | 0, 26.84 ns, 0.158 ns | routed layout |
| Latch nodes beyond the rails (own row) | 0.2 V | 0.306 V, open | fast |

What is still open is listed, with its best figure and run, in
`signoff/pending`, which CI prints.

## Set-up

You need the SKY130 kit under `$PDK_ROOT`, xschem, ngspice (with XSPICE and
`d_cosim`), Icarus Verilog, Verilator, Magic, Netgen, KLayout,
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with the packages of
`requirements.txt`, and `signoff`, the project's sign-off command. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure is on the pending list, `signoff/pending`.

Install the Python packages, build the netlists, the layouts and the
co-simulated tracker, then run the channel bench at the typical corner:

```
python3 -m pip install -r requirements.txt
make
make sim BENCH=channel CORNER=tt
```

Run the tests:

```
make test
```

`make signoff` runs the whole sign-off of the six configurations in
`signoff/`, and `.ci/run` does what CI does. `make logic` runs the tracker's
bench and reset test, and `make flow` takes the tracker through the
OpenROAD flow into `build/flow/`.

## Benches

| Bench | What it runs | Rows |
|---|---|---|
| `channel` | the whole channel, seven IF cases in both ranges, and the clock kick on `vdet` and `vband` | `function_typical`, `function`, `power`, `kick_peak`, `kick_residue` |
| `decide` | bias, ladder, preamps and latches at 1.5 and 0.5 band edges | `decide` |
| `thresholds` | a bisection of all four thresholds, 30 mismatch samples, and a run without mismatch | `upper_threshold`, `lower_threshold`, `wide_upper_threshold`, `wide_lower_threshold`, `systematic_threshold`, `wide_systematic_threshold` |
| `noise` | `.noise` at the four band edges and the detector point, and the latch window | `noise`, `noise_stretch`, `noise_corners`, `noise_corners_stretch` |
| `settle` | the detector, loaded as in the channel, after 6 dB steps up and down, judged at the decision instants | `settle_rise`, `settle_fall` |
| `drift` | the detector and bias alone, 15 µs after a 6 dB step up | `settle_long_shift` |
| `startup` | the bias from 1 µs and 100 µs supply ramps | `startup` |
| `bias_loop` | the bias loop broken at a gate, AC, on a copy of the cell with its extracted wire loads | `bias_loop` |
| `switching` | decisions after a change of `wide` and a reference step | `band_switching` |
| `loop` | the whole channel with the tracker acting through `d_cosim`, from 1.5 dB above | `loop_lock` |
| `model` | block simulations for the model's parameters, both searches of all four thresholds, and the model's 127-code slew | `model_agreement`, `slew` |
| `logic` | the tracker's self-checking bench around the model (Verilator) and its reset test (Icarus) | `logic_bench`, `logic_reset` |
| `flow` | the tracker through the stock OpenROAD flow on sky130hd, timed at slow and fast with a 5 % derate | `flow_violations`, `setup_slack`, `hold_slack` |
| `preamp_pairs`, `latch_pairs` | the extracted capacitance of each matched net pair | six balance rows |
| `preamp_gain` | the drawn preamp, both stages, into a latch (`signoff/preamp.toml`) | `gain` |
| `latch_decision` | the drawn latch behind the preamp's output impedance (`signoff/latch.toml`) | `decision_time`, `beyond_rails` |
| `ladder_ratio` | the drawn ladder's two taps (`signoff/ladder.toml`) | `narrow_ratio`, `wide_ratio` |
| `detector_level` | the drawn detector at 200 mV peak, loaded as in the channel (`signoff/detector.toml`) | `level` |
| `detector_step` | the drawn detector alone after 6 dB steps down and up, to 2 mV of each level (`signoff/detector.toml`) | `fall` |
| `bias_current` | the drawn bias's `ib_upper` output after a supply ramp (`signoff/bias.toml`) | `upper_current` |

The decks take the kit from `$PDK_ROOT` and include their shared fixtures
(front end, breakpoint grid, detector filter copy) from `benches/fixtures/`.

## Sweeps

The sweeps below take longer than CI allows. Their output is recorded in
`doc/records/` and summarised in `doc/sweeps.rst`.

| Target | What it runs |
|---|---|
| `make mismatch300` | `thresholds` with 300 mismatch samples at tt and slow, both ranges (`mismatch300-tt`, `mismatch300-slow`, and the wide-range sample files) |
| `make crossed-corners` | `channel`, `decide`, `switching`, `settle`, `startup` and `bias_loop` at the five crossings of the ranges |
| `make step-check` | `decide`, `switching` and `thresholds` at fast_cold, as built and with the time steps halved |
| `make settle-corners` | `settle` at tt and fast |
| `make thresholds-vref` | `thresholds` at a reference of 0.8, 0.9 and 1.0 V, tt and slow, no mismatch |
| `make latch-check` | the latch alone over the five corners and input common modes from 0.65 to 1.35 V |
| `make loop-records` | `loop` from 1.5 dB below and from a 1 µs supply ramp at tt and slow, and from a 100 µs ramp at tt; `make loop-records-ramp-corners` adds both ramps at fast and the 100 µs ramp at slow |

Each sweep takes `SIMFLAGS` for `signoff sim` (for example `SIMFLAGS="-j 4"`).
`make pictures` redraws the datasheet's curves from the last whole sign-off
in `build/signoff/` and the records, and the layout pictures from the built
GDS. `make datasheet RUN="..."` writes the datasheet's table of rows,
`doc/performance.rst`, from the same sign-off.

## Documents

`doc/datasheet.rst` is the user guide with every figure. `doc/design_review.rst`
keeps the review of the plan and the test or run that covers each finding.
`doc/design_notes.rst` records each design failure met so far, with its cause
and fix, and `doc/sweeps.rst` the sweeps beyond CI.
