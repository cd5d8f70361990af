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


def q_wave(t_first, half, changes, vdd=1.8, q0=0, edge=0.2e-9, count=10):
    """Q starting at q0, toggling at each (k, t_after_edge) of changes."""
    times, vals, q = [0.0], [q0 * vdd], q0
    for k, dt in sorted(changes):
        t = t_first + k * half + dt
        times += [t - edge / 2, t + edge / 2]
        vals += [q * vdd, (1 - q) * vdd]
        q = 1 - q
    times.append(t_first + (count + 1) * half)
    vals.append(q * vdd)
    return times, vals


def test_q_overturns_known_answer():
    # decisions 1.3 ns after edges 1, 2 and 5; overturns 11.5 ns after
    # edges 2 and 7 (the review's first landing: at the end of LATCH)
    t0, half = 1e-6, T / 2
    t, v = q_wave(t0, half, [(1, 1.3e-9), (2, 1.3e-9), (2, 11.5e-9),
                             (5, 1.3e-9), (7, 11.5e-9)])
    got = bits.q_overturns(t, v, t0, half, 10, 5e-9, 1.8)
    assert [k for k, _ in got] == [2, 7]
    assert got[0][1] == pytest.approx(t0 + 2 * half + 11.5e-9, abs=1e-12)
    # a wrong half period (a factor 2) puts the changes in other windows
    got2 = bits.q_overturns(t, v, t0, 2 * half, 5, 5e-9, 1.8)
    # (a decision 1.3 ns after an odd edge then lies mid-window: 4, not 2)
    assert [k for k, _ in got2] == [0, 1, 2, 3]


def test_q_overturns_both_directions_and_edges():
    t0, half = 1e-6, T / 2
    # Q rises after edge 0 and falls late in the same half period; then a
    # fall 1 ns before edge 4 (late in half period 3) and a rise just after
    # edge 4 (a decision): one overturn each way, none at the decision
    t, v = q_wave(t0, half, [(0, 1.3e-9), (0, 30e-9), (4, -1e-9), (4, 1.3e-9)])
    got = bits.q_overturns(t, v, t0, half, 10, 5e-9, 1.8)
    assert [k for k, _ in got] == [0, 3]
    # the same with Q starting high: the levels swap, the count does not
    t, v = q_wave(t0, half, [(0, 1.3e-9), (0, 30e-9), (4, -1e-9), (4, 1.3e-9)], q0=1)
    assert [k for k, _ in bits.q_overturns(t, v, t0, half, 10, 5e-9, 1.8)] == [0, 3]
    # a decision and a flip back both inside t_settle: the second counts
    t, v = q_wave(t0, half, [(6, 1.3e-9), (6, 3e-9)])
    assert [k for k, _ in bits.q_overturns(t, v, t0, half, 10, 5e-9, 1.8)] == [6]
    # clean decisions only: none
    t, v = q_wave(t0, half, [(k, 1.3e-9) for k in range(10)])
    assert bits.q_overturns(t, v, t0, half, 10, 5e-9, 1.8) == []


def test_q_overturns_refuses_bad_input():
    t0, half = 1e-6, T / 2
    t, v = q_wave(t0, half, [(1, 1.3e-9)])
    with pytest.raises(bits.MeasureError):      # more half periods than the record
        bits.q_overturns(t, v, t0, half, 20, 5e-9, 1.8)
    with pytest.raises(bits.MeasureError):      # starts before the record
        bits.q_overturns(t, v, -1e-6, half, 2, 5e-9, 1.8)
    with pytest.raises(bits.MeasureError):      # settle time past the half period
        bits.q_overturns(t, v, t0, half, 5, half, 1.8)
    with pytest.raises(bits.MeasureError):      # ragged record
        bits.q_overturns(t, v[:-1], t0, half, 5, 5e-9, 1.8)
    with pytest.raises(bits.MeasureError):      # a garbled file never reaches it
        bits.read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"), 2)


def test_q_decision_delays_known_answer():
    t0, half = 1e-6, T / 2
    t, v = q_wave(t0, half, [(1, 1.3e-9), (2, 2.5e-9), (2, 11.5e-9), (5, 0.8e-9)])
    got = bits.q_decision_delays(t, v, t0, half, 10, 1.8)
    assert got == pytest.approx([1.3e-9, 2.5e-9, 0.8e-9], abs=1e-12)
    assert max(got) == pytest.approx(2.5e-9, abs=1e-12)
    with pytest.raises(bits.MeasureError):
        bits.q_decision_delays(t, v, t0, half, 20, 1.8)


def test_long_first_steps_known_answer():
    # edge at 100 ns: landed on, then a 0.02 ns step (guarded);
    # edge at 200 ns: landed on, then a 1.8 ns step (unguarded);
    # edge at 300 ns: no point on it, a 15 ns step across it (unguarded)
    t = [0.0, 80e-9, 100e-9, 100.02e-9, 100.06e-9, 120e-9, 180e-9, 200e-9, 201.8e-9,
         220e-9, 290e-9, 305e-9, 320e-9]
    got = bits.long_first_steps(t, [100e-9, 200e-9, 300e-9], 0.2e-9)
    assert [round(e * 1e9) for e, _ in got] == [200, 300]
    assert abs(got[0][1] - 1.8e-9) < 1e-15
    assert abs(got[1][1] - 15e-9) < 1e-15
    # a looser limit keeps only the step across the edge
    assert [round(e * 1e9) for e, _ in bits.long_first_steps(t, [100e-9, 200e-9, 300e-9], 2e-9)] == [300]


def test_long_first_steps_refuses():
    t = [0.0, 1e-9, 2e-9]
    with pytest.raises(bits.MeasureError):
        bits.long_first_steps(t, [5e-9], 0.2e-9)       # edge outside the record
    with pytest.raises(bits.MeasureError):
        bits.long_first_steps(t, [1e-9], 0.0)          # no limit
    with pytest.raises(bits.MeasureError):
        bits.long_first_steps([0.0], [0.0], 0.2e-9)    # one point
