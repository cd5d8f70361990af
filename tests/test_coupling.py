"""Tests of layout/coupling.py: integ1's branch coupling sums.

A hand-written netlist (tests/cases/coupling_small.spice) with a known
answer: 10 fF more across branch A's input plates on side P gives
A - B = +5 fF on Cs, and 4 fF from branch B's top plate to branch A's DAC
plate (the wrong branch, so it counts against B) gives +2 fF on Cdac; a
factor of 2 or a swapped sign would miss both. A garbled value, a missing
net and a missing file must fail.
"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import coupling  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sums(name):
    return coupling.branch_sums(*coupling.read_couplings(os.path.join(CASES, name)))


def diff(s, name):
    return sum(s[("a", side)][name][1] - s[("b", side)][name][1] for side in "pn") / 2


def test_known_answer():
    s = sums("coupling_small.spice")
    # two lines between tap and bap add up (30 + 2 fF), in either order
    assert s[("a", "p")]["Cs"][0]["tap-bap"] == pytest.approx(32.0)
    # sump-bap and sump-bbp (1 fF each) cancel between the branches
    assert s[("a", "p")]["Cs"][1] == pytest.approx(32.0 + 1 - 1)
    assert diff(s, "Cs") == pytest.approx(5.0)
    # tbp-rap counts against branch B
    assert s[("b", "p")]["Cdac"][0]["tbp-rap"] == pytest.approx(-4.0)
    assert diff(s, "Cdac") == pytest.approx(2.0)


def test_units():
    # 22f, 2.2e-14 and 0.022p are the same capacitance
    s = sums("coupling_small.spice")
    assert s[("b", "p")]["Cs"][0]["tbp-bbp"] == pytest.approx(22.0)
    assert s[("a", "n")]["Cs"][0]["tan-ban"] == pytest.approx(22.0)
    assert s[("b", "n")]["Cs"][0]["tbn-bbn"] == pytest.approx(22.0)


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="unparsed"):
        sums("coupling_garbled.spice")


def test_missing_net_fails():
    with pytest.raises(ValueError, match="tbn"):
        sums("coupling_missing_net.spice")


def test_command_fails_on_missing_file():
    r = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "coupling.py"),
                        os.path.join(CASES, "no_such_netlist.spice")], capture_output=True, text=True)
    assert r.returncode != 0 and "coupling:" in r.stderr


def test_command_prints_the_difference():
    r = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "coupling.py"),
                        os.path.join(CASES, "coupling_small.spice")], capture_output=True, text=True)
    assert r.returncode == 0
    assert "A-B Cs   +5.00 fF  +0.250 %" in r.stdout
    assert "A-B Cdac +2.00 fF  +0.100 %" in r.stdout
