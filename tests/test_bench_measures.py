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


def run_deck(tmp_path, bench, params, replace=None):
    """Run a bench deck on the stub cells at tt and return its figures."""
    deck = open(os.path.join(ROOT, "benches", f"{bench}.sp")).read()
    title, body = deck.split("\n", 1)
    body = CELL_INCLUDE.sub("", body)
    body = body.replace(".include netlist/", f".include {ROOT}/netlist/")
    body = body.replace(".include benches/", f".include {ROOT}/benches/")
    if replace:
        old, new = replace
        assert old.search(body), f"{bench}: nothing to replace"
        body = old.sub(lambda match: new, body)
    params = {"preamp_offset": 0, "latch_offset": 0, "band_lag": 1e-12,
              "vref_load": 0, "wide_band_error": 0,
              "latch_slope": 2e9, "latch_tail": 0.3, "detector_base": 0.7,
              "detector_slope": 1, "rise_tau": 1e-9, "fall_tau": 1e-9, "detector_ripple": 0,
              "detector_drift": 0, "drift_tau": 3e-6,
              "current_delay": 1e-9, "current_fraction": 0.9, "current_scale": 1,
              "ready_delay": 2e-9, "ready_time": 0, "supply_load": 1e9,
              "kick_det": 0, "kick_band": 0, "kick_tau": 5e-9, "latch_over": 0,
              "detector_ramp": 0, **params}
    header = [
        f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".temp 27",
        ".param vdd=1.8",
    ] + [f".param {name}={value}" for name, value in params.items()]
    header.append(f".include {STUBS}")

    # Set the parameters again after the deck's own, as signoff does
    tail = "\n".join(f".param {name}={value}" for name, value in params.items())
    body = re.sub(r"^\.end[ \t]*$", lambda match: tail + "\n.end", body, flags=re.M)
    (tmp_path / "run.sp").write_text("\n".join([title] + header + [body]))
    print(f"running {bench} on stub cells with {params}")
    environment = dict(os.environ, PDK_ROOT=PDK_ROOT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=environment,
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

    # The wide range moves the same way, from its own search after the change of range
    assert figures["wide_upper_error_mv"] == pytest.approx(shift, abs=0.06)
    assert figures["wide_lower_error_mv"] == pytest.approx(-shift, abs=0.06)
    assert figures["wide_upper_dynamic_mv"] == pytest.approx(dynamic, abs=0.06)
    assert figures["wide_lower_dynamic_mv"] == pytest.approx(-dynamic, abs=0.06)


# Print no error when the latch offset puts the trip outside the 2.5 mV bracket
def test_thresholds_unbracketed_trip_fails(tmp_path):
    code, figures = run_deck(tmp_path, "thresholds",
                             {"preamp_offset": 0, "latch_offset": 100e-3})
    assert code != 0
    assert "upper_error_mv" not in figures


# Take the systematic error of each range as the larger of its two thresholds, with its sign
# A ladder current drops vref_load*100 ohm in the reference source, which moves every
# threshold down, and the wide band's excess moves the wide thresholds apart. The worst of
# each range falls on the upper threshold in one case and on the lower one in another.
@pytest.mark.parametrize("preamp_offset, vref_load, wide_band_error, expected", [
    (-0.6e-3, -4e-6, -0.5e-3, [1.0044, -0.2044, 0.5178, 0.2822]),
    (0.1e-3, 4e-6, 1.0e-3, [-0.5044, -0.2956, 0.4822, -1.2822]),
    (0.6e-3, -1e-6, 0, [-0.4989, 0.6989, -0.4956, 0.6956]),
])
def test_thresholds_systematic_worst(tmp_path, preamp_offset, vref_load, wide_band_error, expected):
    code, figures = run_deck(tmp_path, "thresholds", {"preamp_offset": preamp_offset,
                                                      "vref_load": vref_load,
                                                      "wide_band_error": wide_band_error})
    assert code == 0
    names = ["upper_error_mv", "lower_error_mv", "wide_upper_error_mv", "wide_lower_error_mv"]
    for name, value in zip(names, expected):
        assert figures[name] == pytest.approx(value, abs=0.06)
    assert figures["systematic_error_mv"] == pytest.approx(max(expected[:2], key=abs), abs=0.06)
    assert figures["wide_systematic_error_mv"] == pytest.approx(max(expected[2:], key=abs), abs=0.06)


# Print no threshold when a wide crossing lies more than 10 mV from its band edge
def test_thresholds_wide_crossing_missing(tmp_path):
    code, figures = run_deck(tmp_path, "thresholds", {"wide_band_error": 20e-3})
    assert code != 0
    assert "upper_error_mv" not in figures
    assert "wide_upper_error_mv" not in figures
    assert "systematic_error_mv" not in figures
    assert "wide_systematic_error_mv" not in figures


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


# Judge the seven channel cases, read the detector level, the ripple and the supply power
def test_channel_known_figures(tmp_path):
    code, figures = run_deck(tmp_path, "channel", {"detector_ripple": 0.4e-3, "supply_load": 10e3})
    assert code == 0
    assert figures["errors"] == 0
    assert figures["level_v"] == pytest.approx(0.9, abs=1e-3)
    assert figures["ripple_mv"] == pytest.approx(0.4, abs=0.03)
    assert figures["kick_mv"] == pytest.approx(0.4, abs=0.03)

    # The load resistor and the 4 uA of IB_UPPER, both from the channel supply
    assert figures["power_mw"] == pytest.approx(1e3 * 1.8 * (1.8 / 10e3 + 4e-6), rel=0.01)


# Take the furthest excursion of any latch node past either rail, whichever node has it
@pytest.mark.parametrize("latch_over, latch_tail, expected", [
    (0, 0.3, 0.3), (0.45, 0.3, 0.45), (0.1, -0.5, 0.5)])
def test_latch_beyond_rails(tmp_path, latch_over, latch_tail, expected):
    code, figures = run_deck(tmp_path, "latch_decision",
                             {"latch_over": latch_over, "latch_tail": latch_tail, "latch_slope": 1e3})
    assert code == 0
    assert figures["beyond_rails_v"] == pytest.approx(expected, abs=0.01)


# Print no excursion when a latch node it reads is missing
def test_latch_beyond_rails_missing_node(tmp_path):
    missing = (re.compile(r"xdut\.latch_n xdut\.tail"), "xdut.latch_n xdut.absent xdut.tail")
    code, figures = run_deck(tmp_path, "latch_decision", {"latch_slope": 1e3}, replace=missing)
    assert "beyond_rails_v" not in figures


# Read a known kick on either soft gate: its peak, and what is left of it 12.5 ns after the edge
# A drift of 10 mV/us, 0.5 mV a half period, must not reach the residue.
@pytest.mark.parametrize("kick_det, kick_band, drift", [(3e-3, 1e-3, 0), (1e-3, 3e-3, 0),
                                                        (3e-3, 1e-3, 1e4)])
def test_channel_kick_known_answer(tmp_path, kick_det, kick_band, drift):
    code, figures = run_deck(tmp_path, "channel", {"kick_det": kick_det, "kick_band": kick_band,
                                                   "detector_ramp": drift})
    assert code == 0
    assert figures["kick_peak_mv"] == pytest.approx(3.0, abs=0.1)

    # The residue is the kick averaged over 11.5 to 13.5 ns after the clock's own edge, which
    # the bench's inverter puts a few tenths of a nanosecond after the stub's
    residue = 3.0 * 5 / 2 * (math.exp(-11.5 / 5) - math.exp(-13.5 / 5))
    assert figures["kick_residue_mv"] == pytest.approx(residue, abs=0.03)


# Print no kick when the deck's clock never runs
def test_channel_kick_without_clock(tmp_path):
    stopped = (re.compile(r"^Vclk clk_in 0 pulse\(.*$", re.M), "Vclk clk_in 0 0")
    code, figures = run_deck(tmp_path, "channel", {}, replace=stopped)
    assert code != 0
    assert "kick_peak_mv" not in figures
    assert "kick_residue_mv" not in figures


# Count the cases that a 150 mV preamp offset turns into up decisions
def test_channel_counts_errors(tmp_path):
    code, figures = run_deck(tmp_path, "channel", {"preamp_offset": 0.15})
    assert code == 0

    # Hold and 100 mV in both ranges, two decisions each
    assert figures["errors"] == 8


# Count every judged decision made while READY is still low
def test_channel_counts_ready_low(tmp_path):
    code, figures = run_deck(tmp_path, "channel", {"ready_time": 1e-6})
    assert code == 0

    # Decisions are judged at 198 ns and every 100 or 200 ns after, six of them before 1 us
    assert figures["errors"] == 6


# Print nothing when the detector level cannot be read
def test_channel_level_missing(tmp_path):
    code, figures = run_deck(tmp_path, "channel", {"detector_base": -2})
    assert code != 0
    assert "errors" not in figures
    assert "power_mw" not in figures


def sampled_settle_ns(tau_ns, step=0.1, band=2e-3):
    """Return the settling time that the deck reads from an exponential tail sampled at its delays."""
    delays = [0] + [10 * k for k in range(1, 10)] + [100 + 10 * k for k in range(1, 10)]
    errors = [step * math.exp(-delay / tau_ns) for delay in delays]
    last = max(index for index, error in enumerate(errors) if error > band)
    share = (errors[last] - band) / (errors[last] - errors[last + 1])
    return delays[last] + share * (delays[last + 1] - delays[last])


# Time both 100 mV steps to 2 mV from vdet at the rising clock edges, 10 to 190 ns after each
# step, with a 1 GHz ripple that the edges do not see
@pytest.mark.parametrize("rise_tau, fall_tau", [(8e-9, 14e-9), (14e-9, 8e-9)])
def test_settle_known_time_constants(tmp_path, rise_tau, fall_tau):
    code, figures = run_deck(tmp_path, "settle", {"rise_tau": rise_tau, "fall_tau": fall_tau,
                                                  "detector_ripple": 0.2e-3})
    assert code == 0
    assert figures["rise_ns"] == pytest.approx(sampled_settle_ns(1e9 * rise_tau), rel=0.03)
    assert figures["fall_ns"] == pytest.approx(sampled_settle_ns(1e9 * fall_tau), rel=0.03)
    assert figures["ripple_mv"] == pytest.approx(0.2, abs=0.02)


# Give no time for a fall that is still outside 2 mV at the last edge judged
def test_settle_slow_fall_unmeasured(tmp_path):
    code, figures = run_deck(tmp_path, "settle", {"rise_tau": 8e-9, "fall_tau": 60e-9})
    assert code == 0
    assert figures["rise_ns"] == pytest.approx(sampled_settle_ns(8), rel=0.03)
    assert "fall_ns" not in figures


# Read the shift of vdet from 290 ns to 15.09 us after the long step, either way
@pytest.mark.parametrize("drift", [2e-3, -1.5e-3])
def test_drift_long_shift(tmp_path, drift):
    code, figures = run_deck(tmp_path, "drift", {"detector_drift": drift})
    assert code == 0
    expected = 1000 * drift * (math.exp(-0.289 / 3) - math.exp(-15.089 / 3))
    assert figures["long_shift_mv"] == pytest.approx(expected, abs=0.03)


# Refuse a long step that the detector does not follow
def test_drift_flat_detector_fails(tmp_path):
    code, figures = run_deck(tmp_path, "drift", {"detector_slope": 0})
    assert code != 0
    assert "long_shift_mv" not in figures


# Refuse a detector that does not follow the steps
def test_settle_flat_detector_fails(tmp_path):
    code, figures = run_deck(tmp_path, "settle", {"detector_slope": 0})
    assert code != 0
    assert "rise_ns" not in figures
    assert "fall_ns" not in figures


# Time the current from the supply at 90 %, the worst ramp first and last
# A current that waits for a fraction f of the supply arrives (f - 0.9) ramps later. The deck
# reads both crossings on its own time points, 0.11 us apart on the 100 us ramp.
@pytest.mark.parametrize("delay, fraction, expected_us", [(1e-6, 0.95, 6.0), (6e-6, 0.85, 5.95)])
def test_startup_known_delay(tmp_path, delay, fraction, expected_us):
    code, figures = run_deck(tmp_path, "startup", {"current_delay": delay, "current_fraction": fraction,
                                                   "ready_delay": 20e-6})
    assert code == 0
    assert figures["time_us"] == pytest.approx(expected_us, abs=0.25)
    assert figures["ready_us"] == pytest.approx(20, abs=0.25)
    assert figures["current_ua"] == pytest.approx(4.0, rel=0.01)


# Print no start-up time when the current never arrives or READY comes first
@pytest.mark.parametrize("params", [{"current_scale": 0}, {"current_delay": 30e-6, "ready_delay": 10e-6},
                                    {"ready_delay": 200e-6}])
def test_startup_refuses(tmp_path, params):
    code, figures = run_deck(tmp_path, "startup", {"ready_delay": 20e-6, **params})
    assert code == 0
    assert "time_us" not in figures


BIAS_OPEN = re.compile(r"^\.subckt bias_open .*?^\.ends$", re.M | re.S)


def open_loop_stub(dc_gain, high_gain, current_scale=1.0):
    """Return an open-loop bias copy whose loop gain is -(dc_gain + high_gain * s/(s + 1/RC))."""
    return f""".subckt bias_open VDD VSS IB_DET IB_UPPER IB_LOWER READY NGATE NGATE_CUT
Bupper VDD IB_UPPER i = {current_scale}*4u*(temper + 273.15)/300.15
Rdet IB_DET VSS 100k
Rlower IB_LOWER VSS 100k
Rready READY VSS 100k
Chigh NGATE_CUT HIGH 1p
Rhigh HIGH VSS 1k
Bloop NGATE VSS v = -({dc_gain}*v(NGATE_CUT) + {high_gain}*v(HIGH))
.ends"""


# Read the peak of a loop gain that is highest at low and at high frequency
@pytest.mark.parametrize("dc_gain, high_gain, expected_db", [
    (0.5, 0, 20 * math.log10(0.5)),
    (0.2, 0.5, 20 * math.log10(0.7)),
    (0.7, -0.5, 20 * math.log10(0.7)),
])
def test_bias_loop_peak(tmp_path, dc_gain, high_gain, expected_db):
    code, figures = run_deck(tmp_path, "bias_loop", {}, replace=(BIAS_OPEN, open_loop_stub(dc_gain, high_gain)))
    assert code == 0
    assert figures["gain_db"] == pytest.approx(expected_db, abs=0.05)


# Print no loop gain for a dead bias or an open copy away from the cell's current
@pytest.mark.parametrize("cell_scale, open_scale", [(0, 0), (1, 0.9)])
def test_bias_loop_refuses(tmp_path, cell_scale, open_scale):
    code, figures = run_deck(tmp_path, "bias_loop", {"current_scale": cell_scale},
                             replace=(BIAS_OPEN, open_loop_stub(0.5, 0, open_scale)))
    assert code == 0
    assert "gain_db" not in figures


COSIM = re.compile(r"\$ROOT/build/cosim/tracker_cosim\.vvp")


def tracker_vvp(tmp_path):
    """Compile the tracker for co-simulation into the test's own folder."""
    vvp = tmp_path / "tracker_cosim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), os.path.join(ROOT, "tb", "tracker_cosim.sv"),
                    os.path.join(ROOT, "rtl", "tracker.sv")], check=True)
    return str(vvp)


# Step the code down to the first one inside the band, then lock after eight holds
# From 1.5 dB above, a detector of 1 V/V leaves 37.7 mV to lose in steps of 0.25 dB:
# code 60 is still 11.8 mV above, code 59 is 5.9 mV above and inside the 10 mV band.
# The run stops 1 us past lock, as the CI row does.
def test_loop_locks_known_code(tmp_path):
    code, figures = run_deck(tmp_path, "loop", {"past_lock": "1u"}, replace=(COSIM, tracker_vvp(tmp_path)))
    assert code == 0
    assert figures["failures"] == 0
    assert figures["final_code"] == 59
    assert figures["cycles_to_lock"] == 48
    assert figures["lock_error_mv"] == pytest.approx(5.9, abs=0.2)


# Count a loop that never locks, with an offset that calls every level too strong
def test_loop_counts_missing_lock(tmp_path):
    code, figures = run_deck(tmp_path, "loop", {"preamp_offset": 0.05, "past_lock": "1u"},
                             replace=(COSIM, tracker_vvp(tmp_path)))
    assert code == 0
    assert figures["failures"] >= 1
    assert "cycles_to_lock" not in figures


def two_pole_settle_ns(tau_ns, step_mv=100, band_mv=2, load_ns=1.825):
    """Time for a stub detector step through the stub's 1 kohm and the 1.825 pF load to 2 mV."""
    def error(t):
        return step_mv * (tau_ns * math.exp(-t / tau_ns) - load_ns * math.exp(-t / load_ns)) / (tau_ns - load_ns)
    low, high = 0.0, 20 * tau_ns
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if error(middle) > band_mv else (low, middle)
    return low


# Time both steps of the detector alone to 2 mV of their settled levels, either way round
@pytest.mark.parametrize("rise_tau, fall_tau", [(8e-9, 14e-9), (14e-9, 8e-9)])
def test_detector_step_known_time_constants(tmp_path, rise_tau, fall_tau):
    code, figures = run_deck(tmp_path, "detector_step", {"rise_tau": rise_tau, "fall_tau": fall_tau})
    assert code == 0
    assert figures["step_mv"] == pytest.approx(100, abs=0.5)
    assert figures["rise_ns"] == pytest.approx(two_pole_settle_ns(1e9 * rise_tau), abs=0.5)
    assert figures["fall_ns"] == pytest.approx(two_pole_settle_ns(1e9 * fall_tau), abs=0.5)


# Refuse a detector that does not follow the steps, or one still moving at the end of a window
@pytest.mark.parametrize("params", [{"detector_slope": 0}, {"fall_tau": 80e-9}])
def test_detector_step_refuses(tmp_path, params):
    code, figures = run_deck(tmp_path, "detector_step", params)
    assert code != 0
    assert "fall_ns" not in figures
