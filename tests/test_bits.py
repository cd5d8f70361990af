"""Tests of measure/bits.py: the dc bench's ones count and DC error.

Each test feeds a signal with a known answer, tight enough to catch a
factor of 2, a swapped edge or a swapped sign; a worst is picked from
unequal values given in both orders; a missing or garbled input must fail.
The streams and files are made here (tests/cases holds the written ones).
"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import bits  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
T = 1.0 / 512e3


def square(t_first, step, pattern, vdd=1.8, edge=1e-9):
    """A waveform that holds pattern[k] (0/1) from t_first + k*step on."""
    times, vals = [0.0], [pattern[0] * vdd]
    for k, b in enumerate(pattern):
        t = t_first + k * step
        times += [t, t + edge]
        vals += [vals[-1], b * vdd]
    times.append(t_first + len(pattern) * step)
    vals.append(vals[-1])
    return times, vals


def test_v_ref_in_design_values():
    # (1.1 - 0.7) * 1 / 1 = 0.4 V at gain 1; gain 64 divides it
    assert bits.v_ref_in(1.1, 0.7) == pytest.approx(0.4)
    assert bits.v_ref_in(1.1, 0.7, 1.0, 64) == pytest.approx(0.4 / 64)
    with pytest.raises(bits.MeasureError):
        bits.v_ref_in(0.7, 1.1)  # swapped references


def test_density_known_stream():
    # 0.6875 is the density that +150 mV gives at V_REF_IN = 0.4 V
    stream = [1] * 264 + [0] * 120
    assert bits.density(stream) == pytest.approx(264 / 384)
    assert bits.v_est(264 / 384, 0.4) == pytest.approx(0.15)


def test_error_catches_factor_and_sign():
    d = 264 / 384                      # exactly +150 mV
    assert bits.error_fs_pct(d, 0.15, 0.4) == pytest.approx(0.0, abs=1e-12)
    # a swapped sign is 300 mV of error: 75 % of the span
    assert bits.error_fs_pct(d, -0.15, 0.4) == pytest.approx(75.0)
    # a reference off by a factor 2 is 150 mV of error: 37.5 %
    assert bits.error_fs_pct(d, 0.15, 0.8) == pytest.approx(37.5)
    # one count in 384 is 2 * 0.4 / 384 = 2.08 mV: 0.52 % of the span
    assert bits.error_fs_pct(d + 1 / 384, 0.15, 0.4) == pytest.approx(0.5208, abs=1e-3)


def test_worst_in_both_orders():
    a = (0.5 + 2 / 384, 0.0)          # 1.04 % off
    b = (264 / 384, 0.15)             # exact
    c = (0.25, -0.2)                  # exact
    want = 2 * 2 * 0.4 / 384 / 0.4 * 100
    assert bits.worst_error_fs_pct([a, b, c], 0.4) == pytest.approx(want)
    assert bits.worst_error_fs_pct([c, b, a], 0.4) == pytest.approx(want)
    with pytest.raises(bits.MeasureError):
        bits.worst_error_fs_pct([], 0.4)


def test_agree_known_answer():
    # one count of 384 is 0.52 % of the span
    assert bits.agree_fs_pct(0.5, 0.5 + 1 / 384, 0.4) == pytest.approx(0.5208, abs=1e-3)
    assert bits.agree_fs_pct(0.5 + 1 / 384, 0.5, 0.4) == pytest.approx(0.5208, abs=1e-3)
    with pytest.raises(bits.MeasureError):
        bits.agree_fs_pct(1.2, 0.5, 0.4)


def test_sample_bits_reads_the_right_edges():
    pattern = [1, 0, 0, 1, 1, 1, 0, 1]
    t, v = square(1e-6, T / 2, pattern)
    # sampled a quarter period after each change: the pattern back
    got = bits.sample_bits(t, v, 1e-6 + T / 4, T / 2, len(pattern), 1.8)
    assert got == pattern
    # sampled one bit late, the stream is shifted by one: not the pattern
    late = bits.sample_bits(t, v, 1e-6 + T / 4 + T / 2, T / 2, len(pattern) - 1, 1.8)
    assert late == pattern[1:]
    assert late != pattern[:-1]


def test_sample_outside_record_fails():
    t, v = square(1e-6, T / 2, [1, 0, 1])
    with pytest.raises(bits.MeasureError):
        bits.sample_bits(t, v, 1e-6, T / 2, 10, 1.8)


def test_unresolved_level_fails():
    t = [0.0, 1e-6, 2e-6]
    v = [0.9, 0.9, 0.9]                # half the supply: no bit
    with pytest.raises(bits.MeasureError):
        bits.sample_bits(t, v, 0.5e-6, 0.5e-6, 2, 1.8)


def test_interleave_d_order():
    # D0 carries the first-half bit, D1 the second: a_k then b_k
    assert bits.interleave_d([0, 0, 1], [1, 1, 0]) == [0, 1, 0, 1, 1, 0]
    assert bits.interleave_d([1, 1, 0], [0, 0, 1]) != [0, 1, 0, 1, 1, 0]
    assert bits.count_differ([0, 1, 0, 1], [1, 0, 1, 0]) == 4
    with pytest.raises(bits.MeasureError):
        bits.interleave_d([0, 1], [1])


def test_read_wrdata_good_case():
    path = os.path.join(CASES, "wrdata_good.txt")
    t, a, b = bits.read_wrdata(path, 2)
    assert len(t) == 4
    assert a[2] == pytest.approx(1.8)
    assert b[3] == pytest.approx(0.0)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(bits.MeasureError):
        bits.read_wrdata(str(tmp_path / "none.txt"), 2)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt",
                                  "wrdata_backwards.txt", "wrdata_empty.txt"])
def test_read_wrdata_bad_cases_fail(name):
    with pytest.raises(bits.MeasureError):
        bits.read_wrdata(os.path.join(CASES, name), 2)


def test_unresolved_levels_count_as_differing():
    t = [0.0, 1e-6, 2e-6, 3e-6]
    v = [0.0, 0.9, 1.8, 1.8]
    got = bits.sample_levels(t, v, 0.0, 1e-6, 4, 1.8)
    assert got == [0, None, 1, 1]
    assert bits.count_differ(got, [0, 1, 1, 1]) == 1
    assert bits.count_differ([0, 1, 1, 1], got) == 1
    with pytest.raises(bits.MeasureError):
        bits.density(got)
