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
configuration as `.ci/run` ran it on a clean clone of this tree (RUN_LINE).
The preamp, the latch and the ladder are drawn, and every bench simulates
their netlists as extracted from the layout (capacitance only). The detector
and the bias are still schematics, with estimated wire loads. The channel
netlist's own wire loads between blocks stay. Rows without a named corner
run at five corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and
C), fast (ff, 1.98 V, 85 C, low R and C), slow_hot (ss, 1.62 V, 85 C, high
R and C) and fast_cold (ff, 1.98 V, -40 C, low R and C).

RESULTS_TABLE

The noise figure is an estimate, because ngspice has no periodic noise
analysis. The preamp and ladder parts come from `.noise` with `vdet` held at
each of the four band edges. The detector part comes from `.noise` at the
detector's operating point with no IF, where the follower conducts all the
time, rather than at 200 mV peak. The latch part is taken at the same
corner: a transient times the latch's integration window (from the tail
switch turning on to the drains 0.4 V below their peak, about 0.15 to
0.2 ns), `.noise` gives the input-referred noise of a replica input device
biased where that window is halfway, and the noise over a bandwidth of
1/(2T) for the two devices of the pair is divided by the preamp gain. The
other latch devices are not counted.

The detector gives `LEVEL_RANGE` at 200 mV peak over the five corners
(`channel.level_v`), against 0.900 V at tt in the plan.

The three drawn cells each have a configuration of their own, with one row
on the cell alone:

BLOCK_TABLE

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
- known-answer tests for the measures of the `channel`, `settle`, `startup`,
  `bias_loop` and `noise` decks.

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
