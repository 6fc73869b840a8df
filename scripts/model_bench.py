#!/usr/bin/env python3
"""Channel model against its transistors"""

import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
DECKS = os.path.join(ROOT, "benches", "model")
MODEL_FILES = ["model/detector_model.sv", "model/ladder_model.sv", "model/noise_model.sv",
               "model/preamp_model.sv", "model/latch_model.sv", "model/bias_model.sv",
               "model/channel_model.sv", "model/gain_stage.sv", "rtl/tracker.sv"]

VREF_SET = 0.9
SETTLE_BAND_V = 2e-3
CARRIER_NS = 2.0
LEVEL_WINDOW_NS = 10.0
CODE_STEP_DB = 0.25
DETECTOR_PEAK_V = 0.2
PAIR_FIT_V = 0.06
PAIR_STEPS_MV = range(-120, 125, 5)
PAIR_DWELL_NS = 80.0

# Detector staircase: peak amplitude in V and dwell in ns
# The 6 dB step up from 100 mV and back down dwell longer, for their settling.
AMPLITUDES = [(0.0, 80), (0.005, 80), (0.01, 80), (0.02, 80), (0.05, 80), (0.1, 100),
              (0.2, 150), (0.1, 150), (0.15, 80), (0.25, 100), (0.3, 80), (0.35, 80), (0.4, 80)]
STEP_UP = 6
STEP_DOWN = 7

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
EDGES = ["upper10", "lower10", "upper40", "lower40"]


class BenchError(Exception):
    pass


def read_figures(text, names):
    """Return the named 'name = number' figures of a log, all of them or fail."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"cannot read '{line.strip()}'")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    for name in names:
        if not math.isfinite(figures[name]):
            raise BenchError(f"{name} is not a number")
    return figures


def read_table(path, names):
    """Return the named columns of a wrdata file written with a header."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path}: too few rows")
    header = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}:{number}: cannot read '{' '.join(fields)}'")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not a number")
    columns = {}
    for name in names:
        if name not in header:
            raise BenchError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name)]
    return columns


def window_mean(time, values, start, end):
    """Return the time average of a waveform over [start, end]."""
    slack = 1e-12
    if start < time[0] - slack or end > time[-1] + slack or end <= start:
        raise BenchError(f"window {start:.4g} to {end:.4g} s lies outside the run")
    start, end = max(start, time[0]), min(end, time[-1])
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    trace = np.interp(grid, time, values)
    return float(np.sum((trace[1:] + trace[:-1]) * np.diff(grid)) / 2 / (end - start))


def dwell_times(schedule):
    """Return the start and end in ns of each dwell of a staircase."""
    times = []
    start = 0.0
    for _, dwell in schedule:
        times.append((start, start + dwell))
        start += dwell
    return times


def level_curve(time, vdet, schedule):
    """Return (amplitude, level) over the last carrier cycles of each dwell."""
    points = []
    for (amplitude, _), (_, end) in zip(schedule, dwell_times(schedule)):
        level = window_mean(time, vdet, (end - LEVEL_WINDOW_NS) * 1e-9, end * 1e-9)
        points.append((amplitude, level))
    return points


def level_of(amplitude, idle, gain, knee):
    return idle + gain * (np.sqrt(amplitude ** 2 + knee ** 2) - knee)


def amplitude_of(level, idle, gain, knee):
    return math.sqrt(((level - idle) / gain + knee) ** 2 - knee ** 2)


def fit_level(points):
    """Fit idle + gain*(sqrt(a^2 + knee^2) - knee); return the fit and its worst error in V."""
    amplitude = np.array([point[0] for point in points])
    level = np.array([point[1] for point in points])
    if len(points) < 4 or np.ptp(amplitude) <= 0:
        raise BenchError("too few detector levels to fit")

    def solve(knee):
        shape = np.sqrt(amplitude ** 2 + knee ** 2) - knee
        basis = np.column_stack((np.ones_like(shape), shape))
        (idle, gain), *_ = np.linalg.lstsq(basis, level, rcond=None)
        error = level - level_of(amplitude, idle, gain, knee)
        return float(np.sum(error ** 2)), idle, gain

    # Search the knee on a log grid, then by golden section around the best
    knees = np.geomspace(1e-3, 1.0, 61)
    best = min(range(len(knees)), key=lambda index: solve(knees[index])[0])
    low = knees[max(best - 1, 0)]
    high = knees[min(best + 1, len(knees) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first = high - ratio * (high - low)
        second = low + ratio * (high - low)
        if solve(first)[0] < solve(second)[0]:
            high = second
        else:
            low = first
    knee = (low + high) / 2
    _, idle, gain = solve(knee)
    worst = float(np.max(np.abs(level - level_of(amplitude, idle, gain, knee))))
    if gain <= 0:
        raise BenchError("the detector level does not rise with amplitude")
    return float(idle), float(gain), float(knee), worst


def settle_time(time, values, step, end, final, band=SETTLE_BAND_V):
    """Return the time from a step to the last exit from final +- band."""
    inside = (time >= step) & (time <= end)
    if not np.any(inside):
        raise BenchError("no samples after the step")
    span_time = time[inside]
    error = np.abs(values[inside] - final)
    if error[-1] > band:
        raise BenchError("the level never settles into its band")
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(span_time[last] + fraction * (span_time[last + 1] - span_time[last]) - step)


def fall_slew(time, values, start, end):
    """Return the steepest fall in V/ns of the level averaged over a carrier cycle."""
    grid = np.arange(start, end, 0.05e-9)
    if len(grid) < 100:
        raise BenchError("fall window too short")
    trace = np.interp(grid, time, values)
    width = int(round(CARRIER_NS * 1e-9 / 0.05e-9))
    smooth = np.convolve(trace, np.ones(width) / width, mode="valid")
    slope = np.diff(smooth) / 0.05
    return float(-np.min(slope))


def rise_tau(settle_ns, step_v, band=SETTLE_BAND_V):
    """Time constant of an exponential that settles a step into the band in settle_ns."""
    if step_v <= band or settle_ns <= 0:
        raise BenchError("rise step too small to time")
    return settle_ns / math.log(step_v / band)


def fall_settle(tau_ns, step_v, slew, band=SETTLE_BAND_V):
    """Model fall time into the band: slew until the tail takes over at slew*tau, then the tail."""
    knee = slew * tau_ns
    if knee >= step_v:
        return tau_ns * math.log(step_v / band)
    return (step_v - knee) / slew + tau_ns * math.log(knee / band)


def fall_tau(settle_ns, step_v, slew, band=SETTLE_BAND_V):
    """Tail time constant that gives the model the measured fall time."""
    low = band / slew
    high = 1e3
    if not fall_settle(low, step_v, slew, band) <= settle_ns <= fall_settle(high, step_v, slew, band):
        raise BenchError(f"no tail gives a fall of {settle_ns:.3g} ns at {slew:.3g} V/ns")
    for _ in range(100):
        middle = (low + high) / 2
        if fall_settle(middle, step_v, slew, band) < settle_ns:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def pair_model(params, input_a, input_b):
    gain_a, limit_a, gain_b, limit_b, offset = params
    return (limit_a * np.tanh(gain_a * input_a / limit_a)
            - limit_b * np.tanh(gain_b * input_b / limit_b) + offset)


def stage_model(params, first):
    gain, limit, offset = params
    return limit * np.tanh(gain * (first + offset) / limit)


def refine(model, params, out, limits):
    """Refine a model's parameters by damped Gauss-Newton; limits index the ones kept positive."""
    count = len(params)
    damping = 1e-3
    error = out - model(params)
    cost = float(np.sum(error ** 2))
    for _ in range(200):
        jacobian = np.empty((len(out), count))
        for index in range(count):
            delta = np.zeros(count)
            delta[index] = 1e-6 * max(abs(params[index]), 1e-3)
            jacobian[:, index] = (model(params + delta) - model(params)) / delta[index]
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), jacobian.T @ error)
        trial = params + step
        if any(trial[index] <= 0 for index in limits):
            damping *= 10
            continue
        trial_error = out - model(trial)
        trial_cost = float(np.sum(trial_error ** 2))
        if trial_cost < cost:
            converged = cost - trial_cost < 1e-12 * max(cost, 1e-30)
            params, error, cost = trial, trial_error, trial_cost
            damping = max(damping / 10, 1e-9)
            if converged:
                break
        else:
            damping *= 10
            if damping > 1e9:
                break
    return params, error


def fit_pairs(input_a, input_b, out, span=PAIR_FIT_V):
    """Fit both pairs' tanh transfers and the offset; return them and the worst error in V."""
    keep = (np.abs(input_a) <= span) & (np.abs(input_b) <= span)
    if np.sum(keep) < 10 or np.ptp(input_a[keep]) <= 0 or np.ptp(input_b[keep]) <= 0:
        raise BenchError("too few preamp points to fit")
    input_a, input_b, out = input_a[keep], input_b[keep], out[keep]

    # Start from each pair's slope within 10 mV of balance, the other pair held there
    def slope(swept, held):
        near = (np.abs(swept) <= 0.0101) & (np.abs(held) < 1e-3)
        if np.sum(near) < 2:
            raise BenchError("no preamp points near balance")
        return np.polyfit(swept[near], out[near], 1)[0]

    params = np.array([slope(input_a, input_b), 0.5, -slope(input_b, input_a), 0.5, 0.0])
    params, error = refine(lambda trial: pair_model(trial, input_a, input_b), params, out, (1, 3))
    if params[0] <= 0 or params[2] <= 0:
        raise BenchError("a preamp pair has no gain")
    return [float(value) for value in params], float(np.max(np.abs(error)))


def fit_stage(first, out):
    """Fit the second stage's tanh transfer from the first stage's output; return it and the worst error in V."""
    if len(first) < 6 or np.ptp(first) <= 0:
        raise BenchError("too few second-stage points to fit")
    limit = float(np.max(np.abs(out)))

    # Start from the slope of the two points either side of the output's zero crossing
    order = np.argsort(first)
    first, out = first[order], out[order]
    crossings = np.nonzero(np.diff(np.sign(out)) > 0)[0]
    if len(crossings) == 0 or limit <= 0:
        raise BenchError("the second stage never crosses zero")
    below = crossings[0]
    slope = (out[below + 1] - out[below]) / (first[below + 1] - first[below])
    offset = -(first[below] - out[below] / slope)
    params = np.array([slope, limit, offset])
    params, error = refine(lambda trial: stage_model(trial, first), params, out, (0, 1))
    return [float(value) for value in params], float(np.max(np.abs(error)))


def threshold_gap(transistor, model):
    """Return the worst |model - transistor| of the four thresholds in mV, and its edge."""
    gaps = {}
    for edge in EDGES:
        if edge not in transistor or edge not in model:
            raise BenchError(f"threshold {edge} missing")
        gaps[edge] = 1000 * abs(model[edge] - transistor[edge])
    worst = max(EDGES, key=lambda edge: gaps[edge])
    return gaps[worst], worst


def slew_time(figures, name):
    """Return the time in us from the IF step to lock, for one direction."""
    step = figures.get(f"{name}_step_ns")
    lock = figures.get(f"{name}_lock_ns")
    if step is None or lock is None:
        raise BenchError(f"{name} slew not timed")
    if lock <= step:
        raise BenchError(f"{name} lock at {lock} ns comes before the step at {step} ns")
    return (lock - step) / 1000


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def pwl(points):
    return " ".join(f"{time:.6g}n {value:.6g}" for time, value in points)


def staircase(schedule, edge_ns=0.0):
    """Return the PWL points of a staircase of (value, dwell in ns)."""
    points = []
    start = 0.0
    for value, dwell in schedule:
        points.append((start + edge_ns, value))
        points.append((start + dwell, value))
        start += dwell
    return points


class Bench:

    def __init__(self):
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set")
        self.folder = os.environ["SIGNOFF_DIR"]
        self.corner = os.environ["SIGNOFF_CORNER"]
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        self.replace = {
            "@HEADER@": os.environ["SIGNOFF_HEADER"],
            "@NETLIST@": os.environ["SIGNOFF_NETLIST"],
            "@HD_CELLS@": os.path.join(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
        }
        for path in self.replace.values():
            if not os.path.isfile(path):
                raise BenchError(f"{path} not found")

    def run(self, command, folder, log_name):
        log_path = os.path.join(folder, log_name)
        before = child_cpu()
        with open(log_path, "w") as log:
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        print(f"model: {os.path.basename(folder)} {command[0]} took {child_cpu() - before:.1f} s of CPU", flush=True)
        with open(log_path, errors="replace") as log:
            text = log.read()
        if result.returncode != 0:
            tail = "\n".join(text.splitlines()[-15:])
            raise BenchError(f"{' '.join(command)} failed in {folder}:\n{tail}")
        return text

    def spice(self, name, text, replace=None):
        """Write a deck into its own folder, run it, and return the folder and log."""
        for key, value in {**self.replace, **(replace or {})}.items():
            text = text.replace(key, value)
        if "@" in "".join(line for line in text.splitlines() if not line.startswith("*")):
            raise BenchError(f"{name}: a placeholder was left in the deck")
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "run.sp"), "w") as deck:
            deck.write(text)
        print(f"model: running {name}", flush=True)
        log = self.run(["ngspice", "-b", "run.sp"], folder, "run.log")
        if re.search(r"^Error|simulation\(s\) aborted|Timestep too small", log, re.MULTILINE):
            raise BenchError(f"{name}: ngspice reported an error, see {folder}/run.log")
        return folder, log

    def template(self, name):
        with open(os.path.join(DECKS, name)) as handle:
            return handle.read()

    def template_of_bench(self, name):
        with open(os.path.join(ROOT, "benches", name)) as handle:
            return handle.read()

    def detector(self):
        """Fit the level curve and the settling of the 6 dB steps."""
        steps = pwl(staircase(AMPLITUDES, edge_ns=0.0))
        folder, _ = self.spice("detector", self.template("detector.sp"),
                               {"@AMPLITUDE_STEPS@": steps,
                                "@STOP_TIME@": f"{sum(dwell for _, dwell in AMPLITUDES)}n"})
        table = read_table(os.path.join(folder, "detector.txt"), ["time", "v(vdet)"])
        time, vdet = table["time"], table["v(vdet)"]
        points = level_curve(time, vdet, AMPLITUDES)
        idle, gain, knee, worst = fit_level(points)

        # Keep the level curve for the datasheet
        with open(os.path.join(folder, "level_curve.txt"), "w") as handle:
            handle.writelines(f"{amplitude:.4f} {level:.6f}\n" for amplitude, level in points)

        # Settle each 6 dB step to its own dwell's final level
        dwells = dwell_times(AMPLITUDES)
        up_start, up_end = (value * 1e-9 for value in dwells[STEP_UP])
        down_start, down_end = (value * 1e-9 for value in dwells[STEP_DOWN])
        high = points[STEP_UP][1]
        low = points[STEP_DOWN][1]
        before = points[STEP_UP - 1][1]
        rise_ns = 1e9 * settle_time(time, vdet, up_start, up_end, high)
        fall_ns = 1e9 * settle_time(time, vdet, down_start, down_end, low)
        slew = fall_slew(time, vdet, down_start, down_end)
        return {
            "level_idle_v": idle, "level_gain": gain, "level_knee_v": knee,
            "level_fit_mv": 1000 * worst,
            "detector_level_v": float(level_of(DETECTOR_PEAK_V, idle, gain, knee)),
            "rise_ns": rise_ns, "fall_ns": fall_ns, "fall_slew_v_ns": slew,
            "rise_tau_ns": rise_tau(rise_ns, high - before),
            "fall_tau_ns": fall_tau(fall_ns, high - low, slew),
        }

    def blocks(self):
        """Read the ladder taps and fit both preamps' pairs."""
        steps = [(VREF_SET + millivolts / 1000, PAIR_DWELL_NS) for millivolts in PAIR_STEPS_MV]
        hold = [(VREF_SET, PAIR_DWELL_NS * len(steps))]
        pair_a = pwl(staircase(steps + hold, edge_ns=1.0))
        pair_b = pwl(staircase(hold + steps, edge_ns=1.0))
        stop = 2 * PAIR_DWELL_NS * len(steps)
        folder, log = self.spice("blocks", self.template("blocks.sp"),
                                 {"@PAIR_A_STEPS@": pair_a, "@PAIR_B_STEPS@": pair_b,
                                  "@STOP_TIME@": f"{stop:g}n"})
        with open(os.path.join(folder, "ladder.txt")) as handle:
            ladder = read_figures(handle.read(), ["vref_pin_v", "narrow_tap_v", "wide_tap_v"])
        pin = ladder["vref_pin_v"]
        figures = {
            "narrow_ratio": (pin - ladder["narrow_tap_v"]) / pin,
            "wide_ratio": (pin - ladder["wide_tap_v"]) / pin,
        }

        # Sample each step at the end of its dwell
        names = ["time", "pair_a", "pair_b", "upper_out", "lower_out", "upper_cm", "lower_cm",
                 "upper_first", "lower_first"]
        table = read_table(os.path.join(folder, "preamp.txt"), names)
        ends = 1e-9 * (PAIR_DWELL_NS * np.arange(1, 2 * len(steps) + 1) - 1.0)
        if ends[-1] > table["time"][-1]:
            raise BenchError("the preamp run ended early")
        sample = {name: np.interp(ends, table["time"], table[name]) for name in names[1:]}
        for side, sign in (("upper", 1.0), ("lower", -1.0)):
            (gain_a, limit_a, gain_b, limit_b, offset), worst = fit_pairs(
                sign * sample["pair_a"], sample["pair_b"], sample[f"{side}_first"])
            (gain_2, limit_2, offset_2), worst_2 = fit_stage(sample[f"{side}_first"],
                                                             sample[f"{side}_out"])
            figures.update({
                f"{side}_gain_a": gain_a, f"{side}_limit_a_v": limit_a,
                f"{side}_gain_b": gain_b, f"{side}_limit_b_v": limit_b,
                f"{side}_offset_mv": 1000 * offset, f"{side}_fit_mv": 1000 * worst / gain_a,
                f"{side}_gain_2": gain_2, f"{side}_limit_2_v": limit_2,
                f"{side}_offset_2_mv": 1000 * offset_2,
                f"{side}_fit_2_mv": 1000 * worst_2 / (gain_a * gain_2),
            })
        balance = np.argmin(np.abs(sample["pair_a"]) + np.abs(sample["pair_b"]))
        figures["upper_cm_v"] = float(sample["upper_cm"][balance])
        figures["lower_cm_v"] = float(sample["lower_cm"][balance])
        return figures

    def latch(self, upper_cm, lower_cm):
        _, log = self.spice("latch", self.template("latch.sp"),
                            {"@UPPER_CM@": f"{upper_cm:.6f}", "@LOWER_CM@": f"{lower_cm:.6f}"})
        figures = read_figures(log, ["upper_latch_offset_v", "lower_latch_offset_v", "decision_ns"])
        return {
            "upper_latch_offset_mv": 1000 * figures["upper_latch_offset_v"],
            "lower_latch_offset_mv": 1000 * figures["lower_latch_offset_v"],
            "decision_ns": figures["decision_ns"],
        }

    def noise(self):
        """Run the project's noise deck on this corner's cells and take its worst edge."""
        # Keep the deck's own fixtures, from the project's root, and take the cells from signoff
        lines = []
        for line in self.template_of_bench("noise.sp").splitlines():
            if line.lower().startswith(".include benches/"):
                lines.append(f".include {os.path.join(ROOT, line.split(None, 1)[1])}")
            elif not line.lower().startswith(".include"):
                lines.append(line)
        lines[1:1] = [".include @HEADER@", ".include @NETLIST@", ".include @HD_CELLS@"]
        folder, _ = self.spice("noise", "\n".join(lines) + "\n")
        sys.path.insert(0, HERE)
        import noise_parts
        try:
            worst, edges = noise_parts.summarise(folder)
        except (OSError, noise_parts.NoiseError) as error:
            raise BenchError(f"noise: {error}")
        return {"noise_mv": edges[worst]["total"]}

    def transistor_trips(self):
        _, log = self.spice("trips", self.template("trips.sp"))
        names = ["vref_pin_v"] + [f"{edge}_v" for edge in EDGES]
        figures = read_figures(log, names)
        return figures["vref_pin_v"], {edge: figures[f"{edge}_v"] for edge in EDGES}

    def icarus(self, name, bench, params, defines):
        """Compile a model bench with this corner's parameters and run it."""
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "channel_params.svh"), "w") as handle:
            handle.write(",\n".join(f"  .{key}({value!r})" if isinstance(value, float)
                                    else f"  .{key}({value})" for key, value in params.items()))
            handle.write("\n")
        command = ["iverilog", "-g2012", "-o", "bench.vvp", f"-I{folder}"]
        command += [f"-D{key}={value!r}" for key, value in defines.items()]
        command += [os.path.join(DECKS, bench)] + [os.path.join(ROOT, path) for path in MODEL_FILES]
        print(f"model: compiling and running {name}", flush=True)
        self.run(command, folder, "compile.log")
        return self.run(["vvp", "-n", "bench.vvp"], folder, "run.log")


def model_parameters(found):
    return {
        "LEVEL_IDLE_V": found["level_idle_v"],
        "LEVEL_GAIN": found["level_gain"],
        "LEVEL_KNEE_V": found["level_knee_v"],
        "RISE_TAU_NS": found["rise_tau_ns"],
        "FALL_SLEW_V_NS": found["fall_slew_v_ns"],
        "FALL_TAU_NS": found["fall_tau_ns"],
        "NARROW_RATIO": found["narrow_ratio"],
        "WIDE_RATIO": found["wide_ratio"],
        "UPPER_GAIN_A": found["upper_gain_a"],
        "UPPER_LIMIT_A_V": found["upper_limit_a_v"],
        "UPPER_GAIN_B": found["upper_gain_b"],
        "UPPER_LIMIT_B_V": found["upper_limit_b_v"],
        "UPPER_OFFSET_V": found["upper_offset_mv"] / 1000,
        "UPPER_GAIN_2": found["upper_gain_2"],
        "UPPER_LIMIT_2_V": found["upper_limit_2_v"],
        "UPPER_OFFSET_2_V": found["upper_offset_2_mv"] / 1000,
        "LOWER_GAIN_A": found["lower_gain_a"],
        "LOWER_LIMIT_A_V": found["lower_limit_a_v"],
        "LOWER_GAIN_B": found["lower_gain_b"],
        "LOWER_LIMIT_B_V": found["lower_limit_b_v"],
        "LOWER_OFFSET_V": found["lower_offset_mv"] / 1000,
        "LOWER_GAIN_2": found["lower_gain_2"],
        "LOWER_LIMIT_2_V": found["lower_limit_2_v"],
        "LOWER_OFFSET_2_V": found["lower_offset_2_mv"] / 1000,
        "UPPER_LATCH_OFFSET_V": found["upper_latch_offset_mv"] / 1000,
        "LOWER_LATCH_OFFSET_V": found["lower_latch_offset_mv"] / 1000,
        "DECISION_NS": found["decision_ns"],
        "NOISE_V": found["noise_mv"] / 1000,
    }


def slew_sources(found):
    """Return the reference and IF source levels of both slews, from the model's own curve."""
    curve = (found["level_idle_v"], found["level_gain"], found["level_knee_v"])
    vref = float(level_of(DETECTOR_PEAK_V, *curve))
    lower = vref * (1 - found["narrow_ratio"])
    upper = vref * (1 + found["narrow_ratio"])
    half_code = 10 ** (CODE_STEP_DB / 2 / 20)

    def gain(code):
        return 10 ** (CODE_STEP_DB * (code - 64) / 20)

    # End half a code inside the band edge that the loop meets, so the code before is outside
    top = amplitude_of(lower, *curve) * half_code
    bottom = amplitude_of(upper, *curve) / half_code
    return {
        "SLEW_VREF_V": vref,
        "RISE_RAIL_V": 2 * DETECTOR_PEAK_V / gain(0),
        "RISE_LOCK_V": DETECTOR_PEAK_V / gain(0),
        "RISE_STEP_V": top / gain(127),
        "FALL_RAIL_V": DETECTOR_PEAK_V / 2 / gain(127),
        "FALL_LOCK_V": DETECTOR_PEAK_V / gain(127),
        "FALL_STEP_V": bottom / gain(0),
    }


def main():
    try:
        bench = Bench()
        print(f"model: corner {bench.corner}", flush=True)

        # Blocks alone
        found = bench.detector()
        found.update(bench.blocks())
        found.update(bench.latch(found["upper_cm_v"], found["lower_cm_v"]))
        found.update(bench.noise())
        params = model_parameters(found)

        # Transistor thresholds
        pin, transistor = bench.transistor_trips()

        # Model thresholds with the noise off
        quiet = dict(params, NOISE_V=0.0)
        log = bench.icarus("model_trips", "trips_tb.sv", quiet, {"VREF_V": pin})
        figures = read_figures(log, [f"model_{edge}_v" for edge in EDGES] + ["search_failures"])
        if figures["search_failures"] != 0:
            raise BenchError("a model search did not bracket its threshold")
        model = {edge: figures[f"model_{edge}_v"] for edge in EDGES}
        gap, worst_edge = threshold_gap(transistor, model)

        # Full-scale slews of the loop, with noise
        sources = slew_sources(found)
        log = bench.icarus("model_slew", "slew_tb.sv", params, sources)
        if "slew:" in log:
            raise BenchError("\n".join(line for line in log.splitlines() if line.startswith("slew:")))
        figures = read_figures(log, ["rise_step_ns", "rise_lock_ns", "rise_end_code",
                                     "fall_step_ns", "fall_lock_ns", "fall_end_code"])
        if figures["rise_end_code"] != 127 or figures["fall_end_code"] != 0:
            raise BenchError("a slew locked away from its rail")
        slews = {name: slew_time(figures, name) for name in ("rise", "fall")}
    except (BenchError, OSError) as error:
        print(f"model: {error}", flush=True)
        return 1

    # Report
    print(f"model: simulations took {child_cpu():.1f} s of CPU")
    print(f"model: worst threshold gap at {worst_edge}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"vref_pin_v = {pin:.7f}")
    for edge in EDGES:
        print(f"transistor_{edge}_v = {transistor[edge]:.7f}")
        print(f"model_{edge}_v = {model[edge]:.7f}")
        print(f"{edge}_gap_mv = {1000 * (model[edge] - transistor[edge]):.4f}")
    print(f"slew_drop_db = {20 * math.log10(sources['RISE_LOCK_V'] / sources['RISE_STEP_V']):.3f}")
    print(f"slew_rise_us = {slews['rise']:.4f}")
    print(f"slew_fall_us = {slews['fall']:.4f}")
    print(f"threshold_gap_mv = {gap:.4f}")
    print(f"slew_us = {max(slews.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
