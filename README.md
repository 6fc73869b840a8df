# Window comparator channel

This is a triple-state window comparator channel on SKY130 at 1.8 V, for the
link-tracking loop of a mm-wave transceiver. It detects the envelope of one
element's 500 MHz IF and, on every rising edge of a 10 MHz clock, reports
whether the detected level lies above, below or inside a dead band around a
reference near 900 mV. The band is vref/90 (±10 mV at 900 mV) or 4·vref/90
(±40 mV), chosen by the `wide` pin. The band is set by a resistor ratio and
by a double-pair preamp whose two pairs cross where `vdet - vref` equals
`vref - vband`, so it needs no trim.

```
 if_in ─┤├─ detector ── vdet ──┬──────────────┐
        (AC)  (SF peak + RC)   │              │
 vref ───────────┬─────────────┼───────┐      │
                 │          ┌──┴───────┴─┐  ┌─┴──────────┐
               ladder ─vband┤ preamp hi  │  │ preamp lo  │
             (vref/90 or    └─────┬──────┘  └─────┬──────┘
              4·vref/90)       latch hi        latch lo    ── clk
 wide ───────────┘                │ up            │ down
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

The table below comes from the last whole run, `signoff run` on every
configuration as `.ci/run` ran it on a clean clone of commit 857f899. It ended
SIGNOFF OPEN on the channel and preamp configurations, with every failure
pending, SIGNOFF PASS on the latch and ladder, and exit 0, in 22 minutes on
8 cores, while a 300-sample sweep ran beside it at a lower priority. A later clean-clone
run of commit b0d19b5, alone on the machine, gave the same verdicts in
20 minutes.
The preamp, the latch and the ladder are drawn, and every bench simulates
their netlists as extracted from the layout (capacitance only). The detector
and the bias are still schematics, with estimated wire loads. The channel
netlist's own wire loads between blocks stay. Rows without a named corner
run at five corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and
C), fast (ff, 1.98 V, 85 C, low R and C), slow_hot (ss, 1.62 V, 85 C, high
R and C) and fast_cold (ff, 1.98 V, -40 C, low R and C).

| Row | Limit | Worst | Where |
|---|---|---|---|
| Wrong decisions of the whole channel, tt | 0 | 0 | tt |
| Wrong decisions of the whole channel | 0 | 0 | every corner |
| Wrong decisions at 1.5 and 0.5 band edges, both ranges | 0 | 0 | every corner |
| Upper threshold error, 3 sigma of 30 samples | ±5 mV | -3.12 mV | tt |
| Lower threshold error, 3 sigma of 30 samples | ±5 mV | -3.54 mV | slow |
| Input-referred noise at `vdet` (estimate from `.noise`) | 0.6 mV (stretch 0.3 mV) | 0.227 mV | tt |
| Detector settling after a 6 dB step up | 60 ns | 45.1 ns | slow |
| Detector settling after a 6 dB step down | 60 ns | 50.2 ns | slow |
| Power | 0.8 mW | 0.299 mW | tt |
| Bias start-up, supply at 90 % to current at 90 % | 10 µs | 1.48 µs | slow |
| Bias loop gain | -3 dB | -7.56 dB | slow |
| Wrong decisions in the two cycles after a change of `wide` or a 35 mV reference step (own row) | 0 | 0 | every corner |
| Extracted imbalance of OUTP and OUTN (own row) | ±0.1 fF | -0.040 fF | tt |
| Extracted imbalance of the latch inputs, integrating and regenerating nodes (own rows) | ±0.1 fF | -0.017 fF | tt |
| Clock coupling into LATCH_P less LATCH_N (own row) | ±0.1 fF | 0.073 fF | tt |

The 30 samples give a mean and sigma of -0.55 and 0.86 mV (upper) and
-0.48 and 0.94 mV (lower) at tt, and -0.07 and 0.85 mV (upper) and -0.69 and
0.95 mV (lower) at slow. The design budget of \|mean\| + 3.63 sigma ≤ 4 mV
is met except on the lower threshold at slow (4.14 mV). Over the longer
sweep (300 samples at tt, 229 at slow, in `doc/sweeps.rst`) it is 3.85 and
3.84 mV at tt and 3.26 and 4.07 mV at slow. The dynamic part of
each offset, the trip less the preamp's static crossing, averages -0.46 and
-0.44 mV at tt and +0.02 and -0.66 mV at slow.

The noise figure is an estimate, because ngspice has no periodic noise
analysis. The preamp and ladder parts come from `.noise` with `vdet` held at
each of the four band edges. The detector part comes from `.noise` at the
detector's operating point with no IF, where the follower conducts all the
time, rather than at 200 mV peak. The latch part is taken at the same
corner. A transient times the latch's integration window T, from the tail
switch turning on to the drains 0.4 V below their peak (about 0.15 to
0.2 ns). `.noise` then gives the input-referred noise density of a replica
input device biased where that window is halfway, read a decade below
1/(2T) where it is white. The noise of the two devices of the pair over a
bandwidth of 1/(2T) is divided by the preamp gain. The other latch devices
are not counted. At the worst edge (upper, wide range, tt) the parts are
0.112 mV (detector), 0.153 mV (preamps), 0.048 mV (ladder) and 0.115 mV
(latch); at slow the latch part is 0.141 mV.

The detector gives 0.8975 V at 200 mV peak at tt, and 0.887 V (slow_hot) to
0.908 V (fast) over the five corners (`channel.level_v`).

The three drawn cells each have a configuration of their own, with one row
on the cell alone:

| Configuration | Row | Limit | Worst | Where |
|---|---|---|---|---|
| `signoff/preamp.toml` | Gain from `vdet` at balance, with the real bias and latch | ≥ 9 | 7.40 | slow (pending) |
| `signoff/latch.toml` | Decision time at 7 mV (1 mV at `vdet`) from the preamp's output impedance | ≤ 10 ns | 2.66 ns | slow |
| `signoff/ladder.toml` | Narrow band against vref/90 | ±0.2 % | 0.0034 % | fast |
| `signoff/ladder.toml` | Wide band against 4·vref/90 | ±0.2 % | 0.0001 % | fast |

The drawn areas are 4007 µm² (preamp), 584 µm² (latch) and 7610 µm²
(ladder).

`preamp_pairs` and `latch_pairs` print the extracted capacitance of each side
of every matched net pair, and its coupling to the clock nets, so that an
imbalance shows before it shows in a threshold. DRC (KLayout and Magic) and
LVS are clean on all three cells. The layouts are drawn by `layout/*.tcl`:

| Cell | Picture | Matching |
|---|---|---|
| preamp | `doc/img/preamp_layout.png` | pair A and pair B each a common-centroid row (A1 A2 A2 A1) with dummies, side by side; loads interleaved with end dummies; OUTP and OUTN mirrored |
| latch | `doc/img/latch_layout.png` | mirror-symmetric about the input pair's axis, cross-quad input pair with dummies, clock down the axis, grounded shields beside the inputs |
| ladder | `doc/img/ladder_layout.png` | 90 units in one row with a dummy at each end, units 1 to 4 at the centre, Kelvin taps on their own vias, top units strapped in metal |

The planted faults are `no_startup` (the bias loses its start-up, caught by
`startup`) and `tap_slip` (the ladder script takes the TAP4 tap one unit low,
caught by LVS).

Still open, and listed in `signoff/pending`:

- the model, the tracker logic and its flow, with their rows and faults, and
  the datasheet;
- the preamp gain of 7.4 to 8 against its budget of 9;
- the design budget of \|mean\| + 3.63 sigma ≤ 4 mV on the thresholds
  (see `doc/sweeps.rst` and the design notes);
- the rest of the 300-sample sweep at slow, stopped after 229 samples;
- known-answer tests for the measures of the `channel`, `settle`, `startup`
  and `bias_loop` decks.

## Set-up

You need the SKY130 kit under `$PDK_ROOT`, xschem, ngspice, Magic, Netgen,
KLayout, Python 3 with pytest, and `signoff`, the project's sign-off command.
Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failure is on the pending list.

Run the channel bench at the typical corner:

```
make sim BENCH=channel CORNER=tt
```

Run the tests:

```
make test
```

`make layout` draws the preamp, latch and ladder into `build/gds/`, `make
signoff` runs the whole sign-off of the four configurations in `signoff/`,
and `.ci/run` does what CI does.

## Sweeps

The sweeps below take longer than CI allows. Their output is recorded in
`doc/records/` and summarised in `doc/sweeps.rst`.

| Target | What it runs |
|---|---|
| `make mismatch300` | `thresholds` with 300 mismatch samples at tt and slow |
| `make crossed-corners` | `channel`, `decide`, `switching`, `settle`, `startup` and `bias_loop` at the five crossings of the ranges |
| `make step-check` | `decide`, `switching` and `thresholds` at fast_cold, as built and with the time steps halved |
| `make settle-corners` | `settle` at tt and fast |
| `make thresholds-vref` | `thresholds` at a reference of 0.8 V and 1.0 V, tt and slow, no mismatch |
| `make latch-check` | the latch alone over the five corners and input common modes from 0.65 to 1.35 V |

Each sweep takes `SIMFLAGS` for `signoff sim` (for example `SIMFLAGS="-j 4"`).
`make pictures` redraws the layout pictures in `doc/img/` from the built GDS.

## Documents

`doc/design_review.rst` keeps the review of the plan and the test or run
that covers each finding. `doc/design_notes.rst` records each design failure
met so far, with its cause and fix.
