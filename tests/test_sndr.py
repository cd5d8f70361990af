"""Tests of measure/sndr.py: the model bench's SNDR in the 2 kHz band.

A sine with white noise of known power has a known SNDR; the tests hold the
measurement to it within 1 dB (a factor of 2 in amplitude is 6 dB), check
that the noise and not the signal is what sets it, that a wrong input
frequency and garbled, missing or short inputs fail, and that the worse
direction is picked from unequal values in both orders.
"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import sndr  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
FS, FIN, BAND, N = 1.024e6, 500.0, 2000.0, 1 << 16


def sine_with_noise(amp, sigma, seed=1, fin=FIN):
    t = np.arange(N) / FS
    return amp * np.sin(2 * math.pi * fin * t) + np.random.default_rng(seed).normal(0.0, sigma, N)


def expected_db(amp, sigma):
    # white noise: the band holds BAND / (FS / 2) of its power
    return 10 * math.log10((amp ** 2 / 2) / (sigma ** 2 * BAND / (FS / 2)))


@pytest.mark.parametrize("amp,sigma", [(0.5, 1e-3), (0.5, 1e-4), (0.25, 1e-3)])
def test_known_sine_and_noise(amp, sigma):
    got, sig_db, noise_db, n = sndr.sndr(sine_with_noise(amp, sigma), FS, FIN, BAND)
    assert n == N
    assert abs(got - expected_db(amp, sigma)) < 1.0
    # the signal's level: amplitude 0.5 of a full scale of 1 is -6.02 dBFS
    assert abs(sig_db - 20 * math.log10(amp)) < 0.1


def test_factor_of_two_in_amplitude_is_6_db():
    a = sndr.sndr(sine_with_noise(0.5, 1e-3), FS, FIN, BAND)[0]
    b = sndr.sndr(sine_with_noise(0.25, 1e-3), FS, FIN, BAND)[0]
    assert abs((a - b) - 6.02) < 0.5


def test_noise_out_of_band_does_not_count():
    # the same noise power, all of it above the band (a tone at 100 kHz)
    t = np.arange(N) / FS
    y = 0.5 * np.sin(2 * math.pi * FIN * t) + 0.1 * np.sin(2 * math.pi * 100e3 * t)
    y += np.random.default_rng(2).normal(0.0, 1e-4, N)
    assert abs(sndr.sndr(y, FS, FIN, BAND)[0] - expected_db(0.5, 1e-4)) < 1.0


def test_wrong_input_frequency_fails():
    # the strongest in-band bin is at 1500 Hz, not at the 500 Hz given
    with pytest.raises(sndr.SndrError):
        sndr.sndr(sine_with_noise(0.5, 1e-3, fin=1500.0), FS, FIN, BAND)


def test_bits_map_to_plus_minus_one():
    # a bit stream of a sine's sign: its 500 Hz line stands 4/pi high (square wave)
    t = np.arange(N) / FS
    b = (np.sin(2 * math.pi * FIN * t) > 0).astype(int)
    _, sig_db, _, _ = sndr.sndr_bits(b, FS, FIN, BAND)
    assert abs(sig_db - 20 * math.log10(4 / math.pi)) < 0.1


def test_bits_other_than_0_1_fail():
    with pytest.raises(sndr.SndrError):
        sndr.sndr_bits([0, 1, 2] * 30000, FS, FIN, BAND)
    with pytest.raises(sndr.SndrError):
        sndr.sndr_bits([], FS, FIN, BAND)


@pytest.mark.parametrize("name", ["sndr_bits_garbled.txt", "sndr_bits_letter.txt",
                                  "sndr_bits_empty.txt", "no_such_file.txt"])
def test_bad_bit_files_fail(name):
    with pytest.raises(sndr.SndrError):
        sndr.read_bits(os.path.join(CASES, name))


def test_short_record_fails():
    b = sndr.read_bits(os.path.join(CASES, "sndr_bits_short.txt"))
    assert list(b) == [0, 1, 1, 0, 1, 0, 0, 1]
    with pytest.raises(sndr.SndrError):
        sndr.sndr_bits(b, FS, FIN, BAND)


def test_nan_fails():
    y = sine_with_noise(0.5, 1e-3)
    y[100] = float("nan")
    with pytest.raises(sndr.SndrError):
        sndr.sndr(y, FS, FIN, BAND)


def test_worse_of_in_both_orders():
    assert sndr.worse_of({"hi": 72.5, "opp": 71.0}) == ("opp", 71.0)
    assert sndr.worse_of({"opp": 71.0, "hi": 72.5}) == ("opp", 71.0)
    assert sndr.worse_of({"hi": 70.0, "opp": 71.0}) == ("hi", 70.0)
    with pytest.raises(sndr.SndrError):
        sndr.worse_of({})
    with pytest.raises(sndr.SndrError):
        sndr.worse_of({"hi": float("nan")})
