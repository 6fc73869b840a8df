# Bench measure tests on stub cells

import math
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STUBS = os.path.join(ROOT, "tests", "cases", "stub_cells.spice")
CELL_INCLUDE = re.compile(r"^\.include build/netlist/\w+\.spice$", re.M)


def run_deck(tmp_path, bench, params):
    """Run a bench deck on the stub cells at tt and return its figures."""
    deck = open(os.path.join(ROOT, "benches", f"{bench}.sp")).read()
    title, body = deck.split("\n", 1)
    body = CELL_INCLUDE.sub("", body)
    params = {"preamp_offset": 0, "latch_offset": 0, "band_lag": 1e-12,
              "latch_slope": 2e9, "latch_tail": 0.3, **params}
    header = [
        f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".temp 27",
        ".param vdd=1.8",
    ] + [f".param {name}={value}" for name, value in params.items()]
    header.append(f".include {STUBS}")
    (tmp_path / "run.sp").write_text("\n".join([title] + header + [body]))
    print(f"running {bench} on stub cells with {params}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s+=\s+([-+0-9.eE]+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


# Find both thresholds from a preamp offset and a latch offset of known sizes
@pytest.mark.parametrize("preamp_offset, latch_offset", [(1.3e-3, 4e-3), (-0.6e-3, -6e-3)])
def test_thresholds_known_offsets(tmp_path, preamp_offset, latch_offset):
    code, figures = run_deck(tmp_path, "thresholds",
                             {"preamp_offset": preamp_offset, "latch_offset": latch_offset})
    assert code == 0
    shift = 1000 * (latch_offset / 8 - preamp_offset)
    assert figures["upper_error_mv"] == pytest.approx(shift, abs=0.06)
    assert figures["lower_error_mv"] == pytest.approx(-shift, abs=0.06)
    assert figures["upper_pin_error_mv"] == pytest.approx(shift, abs=0.06)

    # Only the latch offset is dynamic: the static crossing carries the preamp's
    dynamic = 1000 * latch_offset / 8
    assert figures["upper_dynamic_mv"] == pytest.approx(dynamic, abs=0.06)
    assert figures["lower_dynamic_mv"] == pytest.approx(-dynamic, abs=0.06)


# Print no error when the latch offset puts the trip outside the 20 mV window
def test_thresholds_unbracketed_trip_fails(tmp_path):
    code, figures = run_deck(tmp_path, "thresholds",
                             {"preamp_offset": 0, "latch_offset": 100e-3})
    assert code != 0
    assert "upper_error_mv" not in figures


# Count wrong decisions when an offset pulls both edges inside the half-edge levels
@pytest.mark.parametrize("wide", [0, 1])
def test_decide_counts(tmp_path, wide):
    code, figures = run_deck(tmp_path, "decide",
                             {"preamp_offset": 0, "latch_offset": 0, "wide": wide})
    assert code == 0
    assert figures["errors"] == 0
    band = 0.9 * (1 + 3 * wide) / 90
    code, figures = run_deck(tmp_path, "decide",
                             {"preamp_offset": 0.7 * band, "latch_offset": 0, "wide": wide})
    assert code == 0

    # Four of the eight levels lie at half an edge, each judged over two cycles
    assert figures["errors"] == 8


# Count the half-edge levels of the narrow range that an offset pulls inside the band
def test_switching_counts(tmp_path):
    code, figures = run_deck(tmp_path, "switching", {})
    assert code == 0
    assert figures["errors"] == 0

    # Six judged decisions sit at half an edge of the narrow range
    code, figures = run_deck(tmp_path, "switching", {"preamp_offset": 7e-3})
    assert code == 0
    assert figures["errors"] == 6


# Read the band's distance from its settled value, at most 0.31 edges behind a 20 ns lag
def test_switching_band_residual(tmp_path):
    code, figures = run_deck(tmp_path, "switching", {})
    assert code == 0
    assert figures["band_residual_edges"] < 0.01

    # The 35 mV step down to 0.9 V is the largest jump, 3.46 edges, with 48.5 ns to decay
    code, figures = run_deck(tmp_path, "switching", {"band_lag": 20e-9})
    assert code == 0
    assert figures["errors"] == 0
    expected = 0.035 * 89 / 90 / (0.9 / 90) * math.exp(-48.5 / 20)
    assert figures["band_residual_edges"] == pytest.approx(expected, rel=0.1)


# Count wrong decisions when the band lags by far more than a cycle
def test_switching_slow_band(tmp_path):
    code, figures = run_deck(tmp_path, "switching", {"band_lag": 2e-6})
    assert code == 0
    assert figures["errors"] >= 2
    assert figures["band_residual_edges"] > 0.1


# Time the latch window from the edge to 0.4 V below the drain's peak, and scale the noise with it
def test_noise_latch_window(tmp_path):
    code, figures = run_deck(tmp_path, "noise", {"latch_slope": 2e9})
    assert code == 0
    fast = dict(line.split(" = ") for line in (tmp_path / "latch.txt").read_text().splitlines())
    assert float(fast["window_s"]) == pytest.approx(0.2e-9, rel=0.03)
    assert figures["tail_mid"] == pytest.approx(0.3, abs=0.001)
    assert figures["drain_mid"] == pytest.approx(1.8 + 0.3 - 0.2, abs=0.01)

    # Four times the window passes a quarter of the noise power
    code, figures = run_deck(tmp_path, "noise", {"latch_slope": 0.5e9})
    assert code == 0
    slow = dict(line.split(" = ") for line in (tmp_path / "latch.txt").read_text().splitlines())
    assert float(slow["window_s"]) == pytest.approx(0.8e-9, rel=0.03)
    ratio = float(fast["latch_input_mv"]) / float(slow["latch_input_mv"])
    assert ratio == pytest.approx(2.0, rel=0.05)


# Print no latch part when the drains never fall
def test_noise_latch_window_missing(tmp_path):
    code, figures = run_deck(tmp_path, "noise", {"latch_slope": 0})
    assert code != 0
    assert not (tmp_path / "latch.txt").exists()
