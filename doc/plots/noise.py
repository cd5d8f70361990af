#!/usr/bin/env python3
"""The datasheet's noise density: the front end's input-referred noise at
gain 64, from the noise bench's .noise (level shifter and PGIA).

    python3 doc/plots/noise.py [OUT_DIR] [-o doc/noise.png] [--corner tt] [--run TEXT]

Reads the noise bench's run at the corner (OUT_DIR/spec/noise/CORNER):
noise_density.txt, which the bench writes (frequency, inoise_spectrum in
V/sqrt(Hz), frequency, onoise_spectrum), and its run.log's vn_uv, the
density integrated from 1 Hz to 2 kHz, which the plot checks against the
file (within 2 %: the file is the bench's own points, integrated here by
the trapezoid rule on a log grid). Fails on a missing folder, file, row or
figure.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runlib  # noqa: E402
from runlib import PlotError  # noqa: E402

LIMIT_UV = 4.0     # the specification's noise row, 1 Hz to 2 kHz, input-referred
BAND = (1.0, 2e3)


def density(folder):
    rows = runlib.read_columns(os.path.join(folder, "noise_density.txt"), 4)
    f = [r[0] for r in rows]
    vin = [r[1] for r in rows]
    vout = [r[3] for r in rows]
    if any(r[0] != r[2] for r in rows):
        raise PlotError(f"{folder}/noise_density.txt: the two frequency columns differ")
    if any(b <= a for a, b in zip(f, f[1:])) or f[0] <= 0:
        raise PlotError(f"{folder}/noise_density.txt: frequencies not rising from above 0")
    if any(v <= 0 or math.isnan(v) for v in vin + vout):
        raise PlotError(f"{folder}/noise_density.txt: a density that is not positive")
    return f, vin, vout


def integrate_uv(f, v):
    """sqrt of the integral of v^2 df, uV."""
    s = sum((f[i + 1] - f[i]) * (v[i] ** 2 + v[i + 1] ** 2) / 2 for i in range(len(f) - 1))
    return math.sqrt(s) * 1e6


def make():
    args = runlib.arguments(__doc__, os.path.join("doc", "noise.png"))
    plain = [r for r in runlib.runs(args.out_dir, "noise", args.corner) if r[0] == args.corner]
    if not plain:
        raise PlotError(f"no run of noise at {args.corner} itself in {args.out_dir}")
    label, folder = plain[0]
    f, vin, vout = density(folder)
    text = runlib.bench_log(folder)
    vn = runlib.figure(text, "vn_uv", folder)
    # the bench's sweep, dec 20 from 1 Hz to 2 kHz, stops at its last point
    # under 2 kHz (1995 Hz)
    if abs(f[0] - BAND[0]) > 1e-6 * BAND[0] or not 0.85 * BAND[1] < f[-1] <= BAND[1] * (1 + 1e-6):
        raise PlotError(f"{folder}/noise_density.txt: runs from {f[0]:g} to {f[-1]:g} Hz, "
                        f"not the band {BAND[0]:g} to {BAND[1]:g} Hz")
    mine = integrate_uv(f, vin)
    if abs(mine - vn) > 0.02 * vn:
        raise PlotError(f"{folder}: the file integrates to {mine:.3f} uV, the log's vn_uv is {vn}")
    gain = [o / i for o, i in zip(vout, vin)]
    plt = runlib.pyplot()
    fig, ax = plt.subplots(figsize=(6, 4.2))
    ax.loglog(f, [v * 1e9 for v in vin], color="C0", lw=1.5,
              label="input-referred (INP - INN)")
    white = LIMIT_UV * 1e3 / math.sqrt(BAND[1] - BAND[0])
    ax.axhline(white, color="k", ls="--", lw=1,
               label=f"white density that integrates to the {LIMIT_UV:g} uV limit")
    ax.set_xlabel("frequency, Hz")
    ax.set_ylabel("noise density, nV/sqrt(Hz)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, loc="upper right")
    ax.set_title(f"Front-end noise at gain 64 ({sum(gain) / len(gain):.1f} V/V to OUT - VCM), "
                 f"{label}:\n{vn:.2f} uV rms from 1 Hz to 2 kHz (limit {LIMIT_UV:g} uV); "
                 f"continuous-time .noise, no kT/C", fontsize=9)
    return runlib.save(fig, args, "noise", [folder])


if __name__ == "__main__":
    runlib.main(make)
