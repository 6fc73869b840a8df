# Noise parts tests

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "noise_parts.py")
CASES = os.path.join(ROOT, "tests", "cases")


def run(folder):
    result = subprocess.run([sys.executable, SCRIPT, folder],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# Check a hand-worked case where the wide lower edge has half the gain
def test_known_answer_lower_worst():
    code, figures = run(os.path.join(CASES, "noise_lower_worst"))
    assert code == 0
    assert figures["input_mv"] == pytest.approx(0.37630, abs=2e-5)
    assert figures["preamp_mv"] == pytest.approx(0.2, abs=1e-5)
    assert figures["ladder_mv"] == pytest.approx(0.04, abs=1e-5)
    assert figures["latch_mv"] == pytest.approx(0.1, abs=1e-5)
    assert figures["detector_mv"] == pytest.approx(0.3, abs=1e-5)
    assert figures["upper10_mv"] == pytest.approx(0.32078, abs=2e-5)

    # Print each edge's gain under its own name
    assert figures["lower40_gain"] == pytest.approx(5, abs=1e-6)
    for edge in ("upper10", "lower10", "upper40"):
        assert figures[f"{edge}_gain"] == pytest.approx(10, abs=1e-6)


# Pick the worst edge when it comes first instead of last
def test_known_answer_upper_worst():
    code, figures = run(os.path.join(CASES, "noise_upper_worst"))
    assert code == 0
    assert figures["input_mv"] == pytest.approx(0.41307, abs=2e-5)
    assert figures["preamp_mv"] == pytest.approx(0.25, abs=1e-5)
    assert figures["lower40_mv"] == pytest.approx(0.32078, abs=2e-5)
    assert figures["upper10_gain"] == pytest.approx(4, abs=1e-6)
    for edge in ("lower10", "upper40", "lower40"):
        assert figures[f"{edge}_gain"] == pytest.approx(10, abs=1e-6)


# Count the reference resistor inside the bench's front end with the ladder, as at top level
def test_front_end_reference_is_ladder(tmp_path):
    shutil.copytree(os.path.join(CASES, "noise_lower_worst"), tmp_path / "case")
    for path in (tmp_path / "case").glob("edge_*.txt"):
        text = path.read_text().replace("onoise_total_rref", "onoise_total_r.xfront.rref")
        path.write_text(text)
    code, figures = run(str(tmp_path / "case"))
    assert code == 0
    assert figures["ladder_mv"] == pytest.approx(0.04, abs=1e-5)
    assert figures["preamp_mv"] == pytest.approx(0.2, abs=1e-5)
    assert figures["input_mv"] == pytest.approx(0.37630, abs=2e-5)


# Fail on a missing file
def test_missing_file_fails(tmp_path):
    shutil.copytree(os.path.join(CASES, "noise_lower_worst"), tmp_path / "case")
    os.remove(tmp_path / "case" / "edge_upper40.txt")
    code, figures = run(str(tmp_path / "case"))
    assert code != 0
    assert "input_mv" not in figures


# Fail on a garbled line
def test_garbled_line_fails(tmp_path):
    shutil.copytree(os.path.join(CASES, "noise_lower_worst"), tmp_path / "case")
    with open(tmp_path / "case" / "edge_lower10.txt", "a") as handle:
        handle.write("onoise_total.m.xpre_lo = not a number\n")
    code, figures = run(str(tmp_path / "case"))
    assert code != 0
    assert "input_mv" not in figures


# Fail when the devices do not add up to the total
def test_lost_device_fails(tmp_path):
    shutil.copytree(os.path.join(CASES, "noise_lower_worst"), tmp_path / "case")
    path = tmp_path / "case" / "edge_upper10.txt"
    lines = [line for line in open(path) if "rbody = 3e-07" not in line]
    open(path, "w").writelines(lines)
    code, figures = run(str(tmp_path / "case"))
    assert code != 0


# Fail on an edge whose gain is missing or not positive, and print no gain
@pytest.mark.parametrize("gain_line", [None, "gain = 0", "gain = -5"])
def test_bad_gain_fails(tmp_path, gain_line):
    shutil.copytree(os.path.join(CASES, "noise_lower_worst"), tmp_path / "case")
    path = tmp_path / "case" / "edge_upper40.txt"
    lines = [line for line in open(path) if not line.startswith("gain")]
    if gain_line:
        lines.insert(0, gain_line + "\n")
    open(path, "w").writelines(lines)
    code, figures = run(str(tmp_path / "case"))
    assert code != 0
    assert not any(name.endswith("_gain") for name in figures)
    assert "input_mv" not in figures
