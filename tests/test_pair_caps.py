# Pair capacitance report tests

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "pair_caps")
SCRIPT = os.path.join(ROOT, "scripts", "pair_caps.py")


def run(cell, name):
    print(f"pair_caps {cell} on {name}")
    result = subprocess.run([sys.executable, SCRIPT, cell, os.path.join(CASES, name)],
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return result.returncode, figures


# Sum each side over every capacitor it touches, in its own subcircuit only
def test_known_pairs():
    code, figures = run("latch", "latch.spice")
    assert code == 0
    assert figures["inp_ff"] == pytest.approx(2.8)
    assert figures["inn_ff"] == pytest.approx(2.1)
    assert figures["drain_p_ff"] == pytest.approx(4.2)
    assert figures["drain_n_ff"] == pytest.approx(5.2)
    assert figures["latch_p_ff"] == pytest.approx(3.0)
    assert figures["latch_n_ff"] == pytest.approx(3.0)


# Take clock coupling from CLK, CLKB and EVAL on either side of a capacitor
def test_clock_coupling():
    code, figures = run("latch", "latch.spice")
    assert code == 0
    assert figures["inp_clock_ff"] == pytest.approx(0.3)
    assert figures["inn_clock_ff"] == pytest.approx(0.1)
    assert figures["drain_p_clock_ff"] == pytest.approx(0.0)
    assert figures["drain_n_clock_ff"] == pytest.approx(1.5)


# Sign each imbalance as first side minus second, whichever is larger
def test_imbalance_signs():
    code, figures = run("latch", "latch.spice")
    assert code == 0
    assert figures["in_imbalance_ff"] == pytest.approx(0.7)
    assert figures["drain_imbalance_ff"] == pytest.approx(-1.0)
    assert figures["in_clock_imbalance_ff"] == pytest.approx(0.2)
    assert figures["drain_clock_imbalance_ff"] == pytest.approx(-1.5)


# Report both stages' outputs of the preamp, the MIM caps left out
def test_preamp_pairs():
    code, figures = run("preamp", "preamp.spice")
    assert code == 0
    assert figures["outp_ff"] == pytest.approx(12.02)
    assert figures["outn_ff"] == pytest.approx(11.93)
    assert figures["first_p_ff"] == pytest.approx(17.30)
    assert figures["first_n_ff"] == pytest.approx(17.34)
    assert figures["out_imbalance_ff"] == pytest.approx(0.09)
    assert figures["first_imbalance_ff"] == pytest.approx(-0.04)
    assert figures["first_clock_imbalance_ff"] == pytest.approx(0.0)


# Fail on an unreadable value, a missing net, a missing cell or file
@pytest.mark.parametrize("cell, name", [("latch", "garbled.spice"),
                                        ("latch", "missing_net.spice"),
                                        ("preamp", "latch.spice"),
                                        ("latch", "no_such_file.spice")])
def test_bad_input_fails(cell, name):
    code, figures = run(cell, name)
    assert code != 0
    assert figures == {}
