#!/usr/bin/env python3
"""The datasheet's model spectrum: the power spectral density of BS from the
real-number model's worse SNDR run.

    python3 doc/plots/spectrum.py [OUT_DIR] [-o doc/spectrum.png] [--corner tt] [--run TEXT]

Reads the model bench's run at the corner (OUT_DIR/spec/model/CORNER):
bits_worst.txt, the worse mismatch direction's counted bits (one 0 or 1 a
line, 2^16 of them), and its command.log: the note that names the worse
direction, the note that says what the file holds ("kept N bits of DIR
... fs F Hz, input FIN Hz at A mV, band B Hz"), sndr_db and
sndr_DIR_db. The SNDR is measured again from the file by measure/sndr.py
(the bench's own measurement: y = 2 b - 1, periodic Hann, the same signal
and noise bins) and must agree with the log's sndr_db within 0.01 dB.

The spectrum is drawn with that window and that scale: a bin's power over
the power that a full-scale sine (amplitude 1, y's +-1) puts in its
centre bin, so a bin-centred tone reads its level in dBFS and the noise
floor reads in dBFS per noise bandwidth (Hann: 1.5 bins). Fails on a
missing folder, file, note or figure, a line that is not a bit, a count
other than the note's, or an SNDR that differs from the log's.
"""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")))
import runlib  # noqa: E402
from runlib import PlotError  # noqa: E402
from measure import sndr as sndr_m  # noqa: E402

BITS_FILE = "bits_worst.txt"
F_LO = 10.0                    # the log axis from about 10 Hz
NUM = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
KEPT = re.compile(r"^note: kept (\d+) bits of (\w+) \(the worse direction\) in (\S+): "
                  rf"fs {NUM} Hz, input {NUM} Hz at {NUM} mV, band {NUM} Hz\s*$", re.M)
WORSE = re.compile(r"^note: the worse direction is (\w+)\s*$", re.M)


def read_run(folder):
    """The run's record: {bits, n, direction, fs, fin, amp_mv, band, sndr_db}."""
    text = runlib.bench_log(folder)
    worse = WORSE.findall(text)
    if not worse:
        raise PlotError(f"{folder}: the bench named no worse direction")
    kept = KEPT.findall(text)
    if not kept:
        raise PlotError(f"{folder}: no note of the kept bits (the bench wrote no {BITS_FILE}?)")
    n_s, direction, name, fs_s, fin_s, amp_s, band_s = kept[-1]
    if direction != worse[-1]:
        raise PlotError(f"{folder}: kept bits of {direction}, but the worse direction is {worse[-1]}")
    if name != BITS_FILE:
        raise PlotError(f"{folder}: the note names {name}, not {BITS_FILE}")
    try:
        fs, fin, amp_mv, band = (float(x) for x in (fs_s, fin_s, amp_s, band_s))
    except ValueError:
        raise PlotError(f"{folder}: a number in the kept bits' note is garbled")
    sndr_db = runlib.figure(text, "sndr_db", folder)
    sndr_dir = runlib.figure(text, f"sndr_{direction}_db", folder)
    if abs(sndr_dir - sndr_db) > 0.0015:
        raise PlotError(f"{folder}: sndr_db {sndr_db} is not sndr_{direction}_db {sndr_dir}")
    path = os.path.join(folder, BITS_FILE)
    if not os.path.isfile(path):
        raise PlotError(f"no file {path}")
    try:
        bits = sndr_m.read_bits(path)
    except sndr_m.SndrError as e:
        raise PlotError(str(e))
    if len(bits) != int(n_s):
        raise PlotError(f"{path}: {len(bits)} bits, the note says {n_s}")
    return {"bits": bits, "n": len(bits), "direction": direction, "fs": fs, "fin": fin,
            "amp_mv": amp_mv, "band": band, "sndr_db": sndr_db}


def psd_dbfs(y):
    """(bin index k, dBFS) of the record y (a bit b is y = 2 b - 1),
    periodic Hann, as measure/sndr.py windows it; 0 dBFS is a full-scale
    sine's centre bin."""
    y = np.asarray(y, dtype=float)
    n = len(y)
    if n < 2:
        raise PlotError("no record")
    w = np.hanning(n + 1)[:n]
    spec = np.abs(np.fft.rfft((y - y.mean()) * w)) ** 2
    full_bin = np.sum(w) ** 2 / 4.0        # a bin-centred sine of amplitude 1, its centre bin
    with np.errstate(divide="ignore"):
        db = 10 * np.log10(spec / full_bin)
    return np.arange(len(spec)), db


def make():
    args = runlib.arguments(__doc__, os.path.join("doc", "spectrum.png"))
    plain = [r for r in runlib.runs(args.out_dir, "model", args.corner) if r[0] == args.corner]
    if not plain:
        raise PlotError(f"no run of model at {args.corner} itself in {args.out_dir}")
    label, folder = plain[0]
    r = read_run(folder)
    try:
        mine, sig_db, noise_db, n_used = sndr_m.sndr_bits(r["bits"], r["fs"], r["fin"], r["band"])
    except sndr_m.SndrError as e:
        raise PlotError(f"{folder}/{BITS_FILE}: {e}")
    if n_used != r["n"]:
        raise PlotError(f"{folder}/{BITS_FILE}: {r['n']} bits is not a power of two")
    if abs(mine - r["sndr_db"]) > 0.01:
        raise PlotError(f"{folder}: the file's SNDR is {mine:.3f} dB, the log's sndr_db {r['sndr_db']}")
    k, db = psd_dbfs(2.0 * r["bits"] - 1.0)
    df = r["fs"] / r["n"]
    f = k * df
    keep = f >= F_LO
    plt = runlib.pyplot()
    fig, ax = plt.subplots(figsize=(7.8, 4.4))
    ax.axvspan(F_LO, r["band"], color="C2", alpha=0.12, lw=0,
               label=f"signal band, to {r['band'] / 1e3:g} kHz")
    ax.axvline(r["band"], color="C2", lw=1)
    ax.semilogx(f[keep], db[keep], color="C0", lw=0.4, label=f"BS, {r['direction']} run")
    ax.set_xlim(F_LO, r["fs"] / 2)
    top = max(0.0, float(np.max(db[keep])) + 5)
    low = 20 * math.floor((float(np.percentile(db[keep], 0.5)) - 10) / 20)   # the floor, not a stray empty bin
    ax.set_ylim(low, top)
    ax.set_xlabel("frequency, Hz")
    ax.set_ylabel(f"dBFS per bin ({df:.3g} Hz, Hann: NBW 1.5 bins)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, loc="lower right")
    ax.set_title(f"Real-number model, {label}: BS spectrum, {r['n']} bits at {r['fs'] / 1e6:g} MHz, "
                 f"{r['amp_mv']:g} mV at {r['fin']:g} Hz, gain 1\n"
                 f"SNDR {r['sndr_db']:.2f} dB in {r['band'] / 1e3:g} kHz "
                 f"(the worse of two 0.1 % branch-mismatch directions: {r['direction']}); "
                 f"tone {sig_db:.2f} dBFS", fontsize=9)
    return runlib.save(fig, args, "model", [folder])


if __name__ == "__main__":
    runlib.main(make)
