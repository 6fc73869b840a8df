#!/usr/bin/env python3
"""Noise parts at the band edges"""

import math
import os
import re
import sys

EDGES = ["upper10", "lower10", "upper40", "lower40"]
LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*([-+0-9.eE]+)\s*$")
MOS_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd",
             "rbps", "rbsb", "rd", "rg", "rs"}


class NoiseError(Exception):
    pass


def read_values(path):
    values = {}
    with open(path) as handle:
        for number, text in enumerate(handle, 1):
            if not text.strip():
                continue
            match = LINE.match(text)
            if not match:
                raise NoiseError(f"{path}:{number}: cannot read '{text.strip()}'")
            values[match.group(1).lower()] = float(match.group(2))
    return values


def device_totals(values):
    """Return each device's integrated output noise, keyed by its path."""
    devices = {}
    for name, value in values.items():
        if not name.startswith("onoise_total") or name == "onoise_total":
            continue
        rest = name[len("onoise_total"):].lstrip("._")

        # Skip the split of one device into its sources
        if rest.endswith("_thermal") or rest.endswith("_1overf"):
            continue
        if rest.split(".")[-1] in MOS_PARTS and rest.count(".") >= 2:
            continue
        devices[rest] = value
    return devices


def group_of(path):
    tokens = path.split(".")

    # Take the top-level instance, after a device letter where there is one
    if len(tokens) > 1 and len(tokens[0]) == 1:
        tokens = tokens[1:]
    instance = tokens[0]

    # Look inside the bench's front end, which holds the reference resistor
    if instance == "xfront" and len(tokens) > 1:
        instance = tokens[1]
    if instance in ("xladder", "rref"):
        return "ladder"
    if instance in ("xrfilter", "xroutput"):
        return "lowpass"
    return "preamp"


def edge_parts(values):
    """Return the input-referred parts of one edge in mV, and its gain."""
    if "gain" not in values or "onoise_total" not in values:
        raise NoiseError("gain or onoise_total missing")
    gain = values["gain"]
    if not gain > 0:
        raise NoiseError(f"gain {gain} is not positive")
    devices = device_totals(values)
    if not devices:
        raise NoiseError("no device contributions")

    # Check that the devices add up to the total
    total = values["onoise_total"]
    found = sum(devices.values())
    if abs(found - total) > 0.02 * total:
        raise NoiseError(f"devices add up to {found:.4g} V2, total is {total:.4g} V2")

    # Refer each group to the detector output
    power = {"preamp": 0.0, "ladder": 0.0, "lowpass": 0.0}
    for path, value in devices.items():
        power[group_of(path)] += value
    parts = {name: 1000 * math.sqrt(value) / gain for name, value in power.items()}
    return parts, gain


def detector_part(values):
    if values.get("gain") != 1 or "onoise_total" not in values:
        raise NoiseError("detector file needs gain = 1 and onoise_total")
    return 1000 * math.sqrt(values["onoise_total"])


def latch_part(values):
    if "latch_input_mv" not in values:
        raise NoiseError("latch_input_mv missing")
    return values["latch_input_mv"]


def summarise(folder):
    detector = detector_part(read_values(os.path.join(folder, "detector.txt")))
    latch_values = read_values(os.path.join(folder, "latch.txt"))
    latch_input = latch_part(latch_values)
    edges = {}
    for edge in EDGES:
        parts, gain = edge_parts(read_values(os.path.join(folder, f"edge_{edge}.txt")))
        parts["gain"] = gain
        parts["detector"] = detector
        parts["latch"] = latch_input / gain
        parts["total"] = math.sqrt(sum(parts[name] ** 2 for name in
                                       ("detector", "preamp", "ladder", "latch")))
        edges[edge] = parts
    worst = max(EDGES, key=lambda edge: edges[edge]["total"])
    return worst, edges


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    print(f"noise_parts: reading {folder}", file=sys.stderr)
    try:
        worst, edges = summarise(folder)
    except (OSError, NoiseError) as error:
        print(f"noise_parts: {error}", file=sys.stderr)
        return 1
    for edge in EDGES:
        print(f"{edge}_mv = {edges[edge]['total']:.5f}")
    for edge in EDGES:
        print(f"{edge}_gain = {edges[edge]['gain']:.5g}")
    parts = edges[worst]
    print(f"detector_mv = {parts['detector']:.5f}")
    print(f"preamp_mv = {parts['preamp']:.5f}")
    print(f"ladder_mv = {parts['ladder']:.5f}")
    print(f"latch_mv = {parts['latch']:.5f}")
    print(f"input_mv = {parts['total']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
