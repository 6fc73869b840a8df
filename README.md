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

The table below comes from the last whole run, `signoff run
signoff/channel.toml` as `.ci/run` ran it on a clean clone of this tree
(SIGNOFF OPEN, 11 to 12 minutes on 8 cores). Every figure is from the schematics (no
cell is drawn yet), over the corners tt (1.8 V, 27 C), slow (ss, 1.62 V,
-40 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C).

| Row | Limit | Worst | Where |
|---|---|---|---|
| Wrong decisions of the whole channel, tt | 0 | 0 | tt |
| Wrong decisions of the whole channel | 0 | 0 | every corner |
| Wrong decisions at 1.5 and 0.5 band edges, both ranges | 0 | 0 | every corner |
| Upper threshold error, 3 sigma of 30 samples | ±5 mV | -4.13 mV | slow |
| Lower threshold error, 3 sigma of 30 samples | ±5 mV | -3.32 mV | tt |
| Input-referred noise at `vdet` (estimate from `.noise`) | 0.6 mV (stretch 0.3 mV) | 0.221 mV | tt |
| Detector settling after a 6 dB step up | 60 ns | 41.2 ns | slow |
| Detector settling after a 6 dB step down | 60 ns | 48.2 ns | slow |
| Power | 0.8 mW | 0.298 mW | tt |
| Bias start-up, supply at 90 % to current at 90 % | 10 µs | 1.48 µs | slow |
| Bias loop gain | -3 dB | -7.56 dB | slow |

The noise figure is an estimate, because ngspice has no periodic noise
analysis. The preamp and ladder parts come from `.noise` with `vdet` held at
each of the four band edges. The detector part comes from `.noise` at the
detector's operating point with no IF, where the follower conducts all the
time, rather than at 200 mV peak. The latch part is not simulated: it is the
input pair's thermal noise over its integration time, 4kT·γ·n·UT/(Cx·ΔV)
with γ = 1, n = 1.5, Cx = 15 fF and ΔV = 0.4 V, divided by the preamp gain.

The model, the tracker logic and its flow are not built yet, so their rows
are open. `signoff/pending` lists every open row and part with its reason.

## Set-up

You need the SKY130 kit under `$PDK_ROOT`, xschem, ngspice, Python 3 with
pytest, and `signoff`, the project's sign-off command. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure
is on the pending list.

Run the channel bench at the typical corner:

```
make sim BENCH=channel CORNER=tt
```

Run the tests:

```
make test
```

`make signoff` runs the whole sign-off, `make latch-check` characterises the
latch alone over corners and input common mode, and `.ci/run` does what CI
does.

## Sweeps

The sweeps below take longer than CI allows. Their output is recorded in
`doc/records/` and summarised in `doc/sweeps.rst`.

| Target | What it runs |
|---|---|
| `make mismatch300` | `thresholds` with 300 mismatch samples at tt and slow |
| `make settle-corners` | `settle` at tt and fast |
| `make thresholds-vref` | `thresholds` at a reference of 0.8 V and 1.0 V, tt and slow, no mismatch |

## Documents

`doc/design_review.rst` keeps the review of the plan and the test or run
that covers each finding. `doc/design_notes.rst` records each design failure
met so far, with its cause and fix.
