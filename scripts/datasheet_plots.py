# Datasheet curves

import argparse
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noise_parts  # noqa: E402

STYLE = {"figure.figsize": (5.0, 3.2), "figure.dpi": 100, "font.size": 8, "axes.grid": True,
         "grid.alpha": 0.3, "savefig.bbox": "tight"}
RECORD = re.compile(r"^thresholds (\w+) vref_set=([0-9.]+): (.*)$")


def read_columns(path, columns=2):
    """Read whitespace-separated numbers, one row a line."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise SystemExit(f"datasheet_plots: {path}:{number}: cannot read '{line.strip()}'")
            if len(values) < columns:
                raise SystemExit(f"datasheet_plots: {path}:{number}: {len(values)} columns, want {columns}")
            rows.append(values)
    if not rows:
        raise SystemExit(f"datasheet_plots: {path} is empty")
    return rows


def settle(args):
    rows = read_columns(os.path.join(args.inputs[0], "settle_vdet.txt"))
    time_ns = [1e9 * row[0] for row in rows]
    vdet = [row[1] for row in rows]

    # Mark each step's final value and the 2 mV band
    figure, axes = plt.subplots()
    axes.plot(time_ns, vdet, linewidth=0.6, label="vdet")
    for start, stop, text in ((300, 600, "100 to 200 mV peak"), (600, 900, "200 to 100 mV peak")):
        final = [v for t, v in zip(time_ns, vdet) if stop - 10 <= t <= stop]
        level = sum(final) / len(final)
        axes.hlines([level - 0.002, level + 0.002], start, stop, colors="grey", linewidth=0.5)
        axes.annotate(text, (start + 5, level), fontsize=7, va="bottom")
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("vdet (V)")
    axes.set_title(f"Detector output after 6 dB steps ({args.label})")
    figure.savefig(args.out)


def noise(args):
    pairs = [item.split("=", 1) for item in args.inputs]
    parts = ("detector", "preamp", "ladder", "latch")
    figure, axes = plt.subplots()
    width = 0.8 / len(pairs)

    # Stack the parts of each edge as squares, one bar a corner
    for index, (corner, folder) in enumerate(pairs):
        try:
            _, edges = noise_parts.summarise(folder)
        except (OSError, noise_parts.NoiseError) as error:
            raise SystemExit(f"datasheet_plots: {folder}: {error}")
        for edge_index, edge in enumerate(noise_parts.EDGES):
            bottom = 0.0
            for part_index, part in enumerate(parts):
                power = edges[edge][part] ** 2
                axes.bar(edge_index + (index - (len(pairs) - 1) / 2) * width, power, width * 0.9, bottom=bottom,
                         color=f"C{part_index}", label=part if index == 0 and edge_index == 0 else None,
                         hatch="//" if index else None, edgecolor="white")
                bottom += power
    axes.set_xticks(range(len(noise_parts.EDGES)))
    axes.set_xticklabels([f"{edge[:5]} {edge[5:]} mV" for edge in noise_parts.EDGES])
    axes.set_ylabel("Input-referred noise power (mV$^2$)")
    axes.set_title("Noise parts at each band edge, " + " and ".join(
        f"{corner} ({'hatched' if index else 'plain'})" for index, (corner, _) in enumerate(pairs)))
    axes.legend(fontsize=7)
    figure.savefig(args.out)


def thresholds(args):
    points = {}
    with open(args.inputs[0]) as record:
        for line in record:
            match = RECORD.match(line.strip())
            if not match:
                continue
            figures = dict(item.split("=") for item in match.group(3).split(", "))
            points.setdefault(match.group(1), []).append(
                (float(match.group(2)), float(figures["upper_x"]), float(figures["lower_x"]),
                 float(figures["upper_error_mv"]), float(figures["lower_error_mv"])))
    if not points:
        raise SystemExit(f"datasheet_plots: no thresholds in {args.inputs[0]}")

    # Plot each threshold's distance from the reference, and its error against ±vref/90
    figure, (axes, errors) = plt.subplots(1, 2, figsize=(7.0, 3.2))
    reference = [0.75, 1.05]
    axes.plot(reference, [1000 * v / 90 for v in reference], color="grey", linewidth=0.8, label="±vref/90")
    axes.plot(reference, [-1000 * v / 90 for v in reference], color="grey", linewidth=0.8)
    for index, (corner, rows) in enumerate(sorted(points.items())):
        rows.sort()
        vref = [row[0] for row in rows]
        axes.plot(vref, [1000 * (row[1] - row[0]) for row in rows], "o-", color=f"C{index}", label=f"{corner}")
        axes.plot(vref, [1000 * (row[2] - row[0]) for row in rows], "o-", color=f"C{index}")
        errors.plot(vref, [row[3] for row in rows], "o-", color=f"C{index}", label=f"{corner} upper")
        errors.plot(vref, [row[4] for row in rows], "s--", color=f"C{index}", label=f"{corner} lower")
    axes.set_xlabel("Reference (V)")
    axes.set_ylabel("Threshold less reference (mV)")
    axes.legend(fontsize=7)
    errors.set_xlabel("Reference (V)")
    errors.set_ylabel("Threshold error at the source (mV)")
    errors.legend(fontsize=7, loc="lower left")
    figure.suptitle("Narrow-band thresholds against the reference, no mismatch")
    figure.tight_layout()
    figure.savefig(args.out)


def spread(args):
    samples = {}
    for path in args.inputs:
        with open(path) as handle:
            rows = [line for line in handle if not line.startswith("#")]
        for row in csv.DictReader(rows):
            for name in ("upper", "lower"):
                samples.setdefault((row["corner"], name), []).append(float(row[f"{name}_error_mv"]))
    if not samples:
        raise SystemExit(f"datasheet_plots: no samples in {' '.join(args.inputs)}")

    # One histogram a corner and threshold
    figure, axes = plt.subplots()
    bins = [edge / 4 for edge in range(-20, 21)]
    for (corner, name), values in sorted(samples.items()):
        axes.hist(values, bins=bins, histtype="step", label=f"{corner} {name}, {len(values)} samples")
    axes.axvline(-5, color="grey", linewidth=0.8)
    axes.axvline(5, color="grey", linewidth=0.8)
    axes.set_xlabel("Threshold error against the reference source (mV)")
    axes.set_ylabel("Samples")
    axes.set_title("Threshold spread, narrow range, mismatch samples")
    axes.legend(fontsize=7)
    figure.savefig(args.out)


def levels(args):
    figure, axes = plt.subplots()

    # Read each corner's level curve, peak amplitude in V and level in V
    for item in args.inputs:
        corner, path = item.split("=", 1)
        rows = sorted(read_columns(path))
        axes.plot([1000 * row[0] for row in rows], [row[1] for row in rows], "o-", markersize=3, label=corner)
    axes.set_xlabel("IF peak amplitude (mV)")
    axes.set_ylabel("vdet (V)")
    axes.set_title("Detector level against IF amplitude")
    axes.legend(fontsize=7)
    figure.savefig(args.out)


def main():
    parser = argparse.ArgumentParser(description="Draw one datasheet curve as a PNG")
    parser.add_argument("curve", choices=["settle", "noise", "thresholds", "spread", "levels"])
    parser.add_argument("inputs", nargs="+", help="run folders, records, or CORNER=PATH pairs")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--label", default="slow", help="corner named in the title")
    args = parser.parse_args()

    plt.rcParams.update(STYLE)
    print(f"datasheet_plots: drawing {args.curve} into {args.out}")
    globals()[args.curve](args)


if __name__ == "__main__":
    main()
