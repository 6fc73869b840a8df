#!/usr/bin/env python3
"""Run times of a sign-off"""

import os
import sys


class RunError(Exception):
    pass


def run_times(folder):
    """Return (run, seconds) for every run folder below folder."""
    runs = []
    for root, _, files in os.walk(folder):
        if "run.sp" not in files:
            continue
        name = os.path.relpath(root, folder)
        if "run.log" not in files:
            raise RunError(f"{name} has a deck and no log")
        start = os.path.getmtime(os.path.join(root, "run.sp"))
        end = os.path.getmtime(os.path.join(root, "run.log"))
        if end < start:
            raise RunError(f"{name} has a log older than its deck")
        runs.append((name, end - start))
    return sorted(runs)


def main(argv):
    if len(argv) != 2:
        print("usage: run_times.py FOLDER", file=sys.stderr)
        return 2
    try:
        runs = run_times(argv[1])
    except RunError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    if not runs:
        print(f"run_times: no runs under {argv[1]}", file=sys.stderr)
        return 1

    # Print each run, then the sum
    print(f"{'run':48} seconds")
    for name, seconds in runs:
        print(f"{name:48} {seconds:7.1f}")
    total = sum(seconds for _, seconds in runs)
    print(f"{len(runs)} runs, {total:.0f} s of single-thread run time in all")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
