"""SNDR of the Heitrim bit stream in its 2 kHz band (product code).

The specification (How the figures are defined: SNDR): in the 2 kHz band
of the bit stream, from a record of 2^16 bits or more. A bit b maps to
y = 2 b - 1 (the DAC's +-1). The record is windowed (Hann), transformed,
and split into

    signal   the bins within SIG_HALF of the input's bin
    noise    every other bin from DC_BINS up to the band's edge
             (distortion included: this is SNDR, not SNR)

    SNDR = 10 log10(P_signal / P_noise)

The input's frequency is given, never searched for; a record whose
strongest in-band bin is not the input's fails, as does a record too short
for the band, a file with a line that is not 0 or 1, or an empty file.
"""

import math

import numpy as np

DC_BINS = 3      # bins 0..2 hold DC and the window's spread of it
SIG_HALF = 3     # the Hann window spreads a bin-centred sine over +-1 bin; +-3 keeps a slightly off-bin one


class SndrError(Exception):
    """The SNDR could not be measured from what was given."""


def read_bits(path):
    """Bits from a file of one 0 or 1 a line (the model bench's tb_model)."""
    try:
        with open(path) as f:
            lines = f.read().split()
    except OSError as e:
        raise SndrError(f"can't read {path}: {e}") from e
    if not lines:
        raise SndrError(f"{path}: no bits")
    bad = [s for s in lines if s not in ("0", "1")]
    if bad:
        raise SndrError(f"{path}: {len(bad)} lines are not a bit (first: {bad[0][:20]!r})")
    return np.array([int(s) for s in lines], dtype=np.int8)


def sndr(y, fs, fin, band):
    """SNDR (dB) of the sequence y (values, e.g. +-1) sampled at fs.

    Returns (sndr_db, signal_db, noise_db, n): signal and noise power in dB
    of a full-scale (amplitude 1) sine, n the record length used (the
    longest power of two that fits).
    """
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or len(y) < 2:
        raise SndrError("no record")
    if not np.all(np.isfinite(y)):
        raise SndrError("the record holds a value that is not a number")
    if fs <= 0 or not 0 < fin < band < fs / 2:
        raise SndrError("need 0 < fin < band < fs/2")
    n = 1 << int(math.floor(math.log2(len(y))))
    y = y[:n]
    df = fs / n
    k_band = int(math.floor(band / df))
    k_sig = int(round(fin / df))
    if k_sig - SIG_HALF < DC_BINS or k_sig + SIG_HALF > k_band or k_band < 4 * SIG_HALF + DC_BINS:
        raise SndrError(f"record of {n} samples is too short for a {fin} Hz input in a {band} Hz band")
    w = np.hanning(n + 1)[:n]            # periodic Hann
    spec = np.abs(np.fft.rfft((y - y.mean()) * w)) ** 2
    # a full-scale sine (amplitude 1) puts sum(spec) = (n sum(w^2)) / 4 ... per side:
    full = (np.sum(w) ** 2) / 4.0 * 1.5  # Hann: a bin-centred sine's power over its 3 bins
    sig_bins = range(k_sig - SIG_HALF, k_sig + SIG_HALF + 1)
    p_sig = float(np.sum(spec[k_sig - SIG_HALF:k_sig + SIG_HALF + 1]))
    noise_idx = [k for k in range(DC_BINS, k_band + 1) if k not in sig_bins]
    p_noise = float(np.sum(spec[noise_idx]))
    strongest = DC_BINS + int(np.argmax(spec[DC_BINS:k_band + 1]))
    if strongest not in sig_bins:
        raise SndrError(f"the strongest in-band bin ({strongest * df:.1f} Hz) is not the input's ({fin} Hz)")
    if p_noise <= 0:
        raise SndrError("no noise in band: the record is not a modulator's")
    return (10 * math.log10(p_sig / p_noise), 10 * math.log10(p_sig / full),
            10 * math.log10(p_noise / full), n)


def sndr_bits(bits, fs, fin, band):
    """SNDR of a bit list (0/1), mapped to +-1."""
    b = np.asarray(bits)
    if b.size == 0:
        raise SndrError("no bits")
    if not np.all((b == 0) | (b == 1)):
        raise SndrError("a bit is neither 0 nor 1")
    return sndr(2.0 * b - 1.0, fs, fin, band)


def worse_of(by_direction):
    """The lower SNDR of {direction: sndr_db}: (direction, sndr_db)."""
    if not by_direction:
        raise SndrError("no SNDR to compare")
    for k, v in by_direction.items():
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise SndrError(f"SNDR of {k} is not a number")
    k = min(by_direction, key=lambda d: by_direction[d])
    return k, by_direction[k]
