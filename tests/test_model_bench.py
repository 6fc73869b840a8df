# Model bench measure tests

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model_bench  # noqa: E402

STAIRCASE = [(0.0, 20), (0.1, 20), (0.2, 20)]


def case(name):
    return os.path.join(CASES, name)


def read_log(name):
    with open(case(name)) as handle:
        return handle.read()


# Read the level over the last 10 ns of each dwell, through a carrier ripple
def test_level_curve_known_answer():
    print("model tests: level curve of a three-step staircase")
    table = model_bench.read_table(case("staircase.txt"), ["time", "v(vdet)"])
    points = model_bench.level_curve(table["time"], table["v(vdet)"], STAIRCASE)
    assert [point[0] for point in points] == [0.0, 0.1, 0.2]
    assert [point[1] for point in points] == pytest.approx([0.80, 0.85, 0.95], abs=2e-5)


# Fail on a value that is not a number, and on a short row
@pytest.mark.parametrize("name", ["staircase_garbled.txt", "staircase_short_row.txt"])
def test_garbled_table_fails(name):
    print(f"model tests: {name} must fail")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(case(name), ["time", "v(vdet)"])


# Fail on a missing file and on a missing column
def test_missing_table_fails(tmp_path):
    print("model tests: missing file and column must fail")
    with pytest.raises(OSError):
        model_bench.read_table(str(tmp_path / "none.txt"), ["time"])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(case("staircase.txt"), ["time", "v(hold)"])


# Recover a known curve from its own points
def test_fit_level_known_answer():
    print("model tests: level fit of a known curve")
    amplitudes = [0.0, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4]
    points = [(a, float(model_bench.level_of(a, 0.798, 0.83, 0.11))) for a in amplitudes]
    idle, gain, knee, worst = model_bench.fit_level(points)
    assert idle == pytest.approx(0.798, abs=1e-5)
    assert gain == pytest.approx(0.83, rel=1e-3)
    assert knee == pytest.approx(0.11, rel=1e-3)
    assert worst < 1e-5
    assert model_bench.amplitude_of(float(model_bench.level_of(0.2, idle, gain, knee)),
                                    idle, gain, knee) == pytest.approx(0.2, rel=1e-6)


# Settle an exponential rise of 60 mV with a 10 ns tail: 10 ln(30) ns
def test_settle_time_rise_known_answer():
    print("model tests: settling of an exponential rise")
    time = np.arange(0, 200e-9, 0.05e-9)
    step = 50e-9
    values = np.where(time < step, 0.84, 0.90 - 0.06 * np.exp(-(time - step) / 10e-9))
    settle = model_bench.settle_time(time, values, step, 200e-9, 0.90)
    assert settle == pytest.approx(10e-9 * math.log(30), rel=1e-3)


# Settle a fall the same way, and fail when the level never arrives
def test_settle_time_fall_and_failure():
    print("model tests: settling of a fall, and of a level that never arrives")
    time = np.arange(0, 200e-9, 0.05e-9)
    values = np.where(time < 50e-9, 0.90, 0.84 + 0.06 * np.exp(-(time - 50e-9) / 5e-9))
    assert model_bench.settle_time(time, values, 50e-9, 200e-9, 0.84) == \
        pytest.approx(5e-9 * math.log(30), rel=1e-3)
    with pytest.raises(model_bench.BenchError):
        model_bench.settle_time(time, values, 50e-9, 200e-9, 0.80)


# Read the steepest fall through a carrier ripple: 10 mV/ns, not the ripple's slope
def test_fall_slew_known_answer():
    print("model tests: fall slew under ripple")
    time = np.arange(0, 100e-9, 0.01e-9)
    ramp = np.clip(0.9 - 0.01e9 * (time - 20e-9), 0.5, 0.9)
    values = ramp + 0.0005 * np.sin(2 * math.pi * 500e6 * time)
    assert model_bench.fall_slew(time, values, 0, 100e-9) == pytest.approx(0.010, rel=0.02)
    rising = 1.8 - values
    assert model_bench.fall_slew(time, rising, 0, 100e-9) < 0.001


# Rise and fall tails give back the settling they were taken from
def test_tails_round_trip():
    print("model tests: tails from settling times")
    assert model_bench.rise_tau(10 * math.log(30), 0.06) == pytest.approx(10, rel=1e-9)
    tau = model_bench.fall_tau(40.0, 0.066, 0.01)
    assert model_bench.fall_settle(tau, 0.066, 0.01) == pytest.approx(40.0, rel=1e-6)
    assert model_bench.fall_settle(5.0, 0.066, 0.01) == pytest.approx(6.6 - 5 + 5 * math.log(25), rel=1e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.fall_tau(1.0, 0.066, 0.01)


# Recover two different pairs and an offset, and refuse a pair of the wrong sign
def test_fit_pairs_known_answer():
    print("model tests: preamp pair fit")
    steps = np.arange(-0.12, 0.1201, 0.005)
    input_a = np.concatenate((steps, np.zeros_like(steps)))
    input_b = np.concatenate((np.zeros_like(steps), steps))
    truth = [7.9, 0.62, 8.1, 0.58, 0.0012]
    out = model_bench.pair_model(truth, input_a, input_b)
    params, worst = model_bench.fit_pairs(input_a, input_b, out)
    assert params == pytest.approx(truth, rel=1e-3, abs=1e-6)
    assert worst < 1e-6
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_pairs(-input_a, input_b, out)


# Recover a second stage on the first stage's coarse steps, and refuse one that never crosses
def test_fit_stage_known_answer():
    print("model tests: second-stage fit")
    first = np.arange(-0.96, 0.9601, 0.04) + 0.013
    truth = [6.2, 0.34, -0.0021]
    out = model_bench.stage_model(truth, first)
    params, worst = model_bench.fit_stage(first[::-1], out[::-1])
    assert params == pytest.approx(truth, rel=1e-3, abs=1e-6)
    assert worst < 1e-6
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_stage(first, np.abs(out) + 0.01)
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_stage(first[:4], out[:4])


# Pick the worst gap of four, wherever it stands, and in mV
@pytest.mark.parametrize("worst", ["upper10", "lower40"])
def test_threshold_gap_worst_of_four(worst):
    print(f"model tests: worst gap at {worst}")
    transistor = {"upper10": 0.9095, "lower10": 0.8894, "upper40": 0.9396, "lower40": 0.8588}
    model = {edge: value + 0.0002 for edge, value in transistor.items()}
    model["lower10"] = transistor["lower10"] - 0.0005
    model[worst] = transistor[worst] - 0.0012
    gap, edge = model_bench.threshold_gap(transistor, model)
    assert edge == worst
    assert gap == pytest.approx(1.2, abs=1e-9)


def test_threshold_gap_missing_fails():
    print("model tests: missing threshold must fail")
    transistor = {"upper10": 0.9095, "lower10": 0.8894, "upper40": 0.9396}
    with pytest.raises(model_bench.BenchError):
        model_bench.threshold_gap(transistor, dict(transistor, lower40=0.8588))


# Time each slew from the IF step to the lock edge
def test_slew_time_known_answer():
    print("model tests: slew times from a model log")
    figures = model_bench.read_figures(read_log("slew.log"), ["rise_step_ns", "rise_lock_ns"])
    assert model_bench.slew_time(figures, "rise") == pytest.approx(102.45, abs=1e-9)
    assert model_bench.slew_time(figures, "fall") == pytest.approx(102.55, abs=1e-9)


def test_slew_time_reversed_or_missing_fails():
    print("model tests: lock before the step, and a missing direction, must fail")
    figures = model_bench.read_figures(read_log("slew_reversed.log"), ["rise_step_ns"])
    with pytest.raises(model_bench.BenchError):
        model_bench.slew_time(figures, "rise")
    with pytest.raises(model_bench.BenchError):
        model_bench.slew_time(figures, "fall")


# Fail on a missing figure, or one that is not a number
def test_read_figures_fails_on_missing_or_garbled():
    print("model tests: missing and garbled figures must fail")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figures("upper10_v = 0.9\n", ["upper10_v", "lower10_v"])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figures("upper10_v = 0.9.1\n", ["upper10_v"])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figures("upper10_v = nan\n", ["upper10_v"])


# Refuse to run outside a sign-off run
def test_script_fails_without_signoff(tmp_path):
    print("model tests: the script must fail without its sign-off settings")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model_bench.py")],
                            capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert result.returncode != 0
    assert "threshold_gap_mv" not in result.stdout
