#!/usr/bin/env python3
"""Capacitance of matched net pairs"""

import os
import re
import sys

PAIRS = {
    "preamp": [("outp", "outn"), ("first_p", "first_n")],
    "latch": [("inp", "inn"), ("drain_p", "drain_n"), ("latch_p", "latch_n")],
}
CLOCKS = {"clk", "clkb", "eval"}
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)f?$", re.IGNORECASE)


class PairError(Exception):
    pass


def parse_value(text):
    match = VALUE.match(text.strip())
    if not match:
        raise PairError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_netlist(path, cell):
    """Return the capacitors of one subcircuit as (net, net, farads), and its nets."""
    capacitors = []
    nets = set()
    with open(path) as handle:
        lines = handle.read().splitlines()

    # Join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    # Keep the lines of the cell's own subcircuit
    inside = False
    found = False
    for number, line in enumerate(joined, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            if inside:
                found = True
                nets.update(word.lower() for word in words[2:] if "=" not in word)
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue
        name = keyword
        fields = [word for word in words[1:] if "=" not in word]
        if name.startswith("c"):
            if len(fields) < 3:
                raise PairError(f"{path}:{number}: capacitor without two nets and a value")
            first, second = fields[0].lower(), fields[1].lower()
            capacitors.append((first, second, parse_value(fields[2])))
            nets.update((first, second))
        elif name.startswith("x") or name.startswith("m"):
            nets.update(word.lower() for word in fields[:-1])
        elif name.startswith("r"):
            nets.update(word.lower() for word in fields[:2])
    if not found:
        raise PairError(f"{path} has no subcircuit {cell}")
    return capacitors, nets


def pair_report(capacitors, nets, pairs):
    """Return rows of (net, total fF, clock fF) for every net of every pair."""
    rows = []
    for pair in pairs:
        for net in pair:
            if net not in nets:
                raise PairError(f"net {net} is not in the netlist")
            total = 0.0
            clock = 0.0
            for first, second, farads in capacitors:
                if net not in (first, second) or first == second:
                    continue
                other = second if first == net else first
                total += farads
                if other in CLOCKS:
                    clock += farads
            rows.append((net, total * 1e15, clock * 1e15))
    return rows


def main(argv):
    if len(argv) != 3 or argv[1] not in PAIRS:
        print(f"usage: pair_caps.py {'|'.join(PAIRS)} NETLIST", file=sys.stderr)
        return 2
    cell, path = argv[1], argv[2]
    print(f"pair_caps: reading {path} for {cell}", file=sys.stderr)
    try:
        capacitors, nets = read_netlist(path, cell)
        rows = pair_report(capacitors, nets, PAIRS[cell])
    except (OSError, PairError) as error:
        print(f"pair_caps: {error}", file=sys.stderr)
        return 1

    # Print each side, then the imbalance of each pair
    for net, total, clock in rows:
        print(f"{net}_ff = {total:.4f}")
        print(f"{net}_clock_ff = {clock:.4f}")
    for first, second in zip(rows[0::2], rows[1::2]):
        name = first[0].rsplit("_", 1)[0] if "_" in first[0] else first[0][:-1]
        print(f"{name}_imbalance_ff = {first[1] - second[1]:.4f}")
        print(f"{name}_clock_imbalance_ff = {first[2] - second[2]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
