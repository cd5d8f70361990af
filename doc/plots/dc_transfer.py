#!/usr/bin/env python3
"""The datasheet's DC transfer: the dc bench's ones-density against input.

    python3 doc/plots/dc_transfer.py [OUT_DIR] [-o doc/dc_transfer.png] [--corner tt] [--run TEXT]

Reads the dc bench's run at the corner (OUT_DIR/spec/dc/CORNER, as
benches/dc.py leaves it): command.log for density_m150, density_0,
density_p150 (counted from BS) and density_d_* (from D[1:0], printed only
when every bit resolved) and error_fs_pct; each input's folder dc_TAG for
its deck dc.sp, whose `.param vin=` gives the input and whose sources VRP
and VRN give the references. The ideal line is d = (1 + vin / VREF_IN) / 2
with VREF_IN = (VREFP - VREFN) Cdac / Cs at gain 1 (integ1: Cdac = Cs).
Fails on a missing folder, file or line.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runlib  # noqa: E402
from runlib import PlotError  # noqa: E402

TAGS = ["m150", "0", "p150"]
CDAC_OVER_CS = 1.0   # integ1: Cdac = Cs = 2 pF (the dc bench's design value)


def deck_value(text, pattern, what, path):
    m = re.search(pattern, text, re.M | re.I)
    if not m:
        raise PlotError(f"{path}: no {what}")
    return float(m.group(1))


def read_run(folder):
    """[(vin, density_bs, density_d or None)], VREF_IN, error_fs_pct."""
    log = runlib.bench_log(folder)
    vals = runlib.figures(log)
    pts, vref = [], None
    for tag in TAGS:
        deck = os.path.join(folder, f"dc_{tag}", "dc.sp")
        if not os.path.isfile(deck):
            raise PlotError(f"no deck {deck}")
        text = open(deck, errors="replace").read()
        vin = deck_value(text, r"^\.param\s+vin\s*=\s*([-+0-9.eE]+)\s*$", ".param vin", deck)
        vrp = deck_value(text, r"^VRP\s+\S+\s+0\s+([-+0-9.eE]+)\s*$", "source VRP", deck)
        vrn = deck_value(text, r"^VRN\s+\S+\s+0\s+([-+0-9.eE]+)\s*$", "source VRN", deck)
        if vrp <= vrn:
            raise PlotError(f"{deck}: VREFP {vrp} V not above VREFN {vrn} V")
        v = (vrp - vrn) * CDAC_OVER_CS
        if vref is not None and abs(v - vref) > 1e-12:
            raise PlotError(f"{deck}: references differ between the inputs")
        vref = v
        key = f"density_{tag}"
        if key not in vals:
            raise PlotError(f"{folder}: the bench printed no {key}")
        d = vals[key]
        if not 0.0 <= d <= 1.0:
            raise PlotError(f"{folder}: {key} = {d} is no density")
        pts.append((vin, d, vals.get(f"density_d_{tag}")))
    if "error_fs_pct" not in vals:
        raise PlotError(f"{folder}: the bench printed no error_fs_pct")
    return sorted(pts), vref, vals["error_fs_pct"]


def make():
    args = runlib.arguments(__doc__, os.path.join("doc", "dc_transfer.png"))
    plain = [r for r in runlib.runs(args.out_dir, "dc", args.corner) if r[0] == args.corner]
    if not plain:
        raise PlotError(f"no run of dc at {args.corner} itself in {args.out_dir}")
    label, folder = plain[0]
    pts, vref, err = read_run(folder)
    plt = runlib.pyplot()
    fig, (ax, ax2) = plt.subplots(2, 1, figsize=(6, 5.2), sharex=True,
                                  gridspec_kw={"height_ratios": [2, 1]})
    lim = 0.2
    xs = [-lim * 1e3, lim * 1e3]
    ax.plot(xs, [0.5 * (1 + x / 1e3 / vref) for x in xs], color="0.5", lw=1,
            label=f"ideal: (1 + vin / {vref * 1e3:.0f} mV) / 2")
    ax.plot([p[0] * 1e3 for p in pts], [p[1] for p in pts], "o", color="C0",
            label="counted from BS")
    dpts = [p for p in pts if p[2] is not None]
    if dpts:
        ax.plot([p[0] * 1e3 for p in dpts], [p[2] for p in dpts], "x", color="C3",
                ms=8, label="counted from D[1:0]")
    ax.set_ylabel("ones-density, 384 bits")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8, loc="upper left")
    ax.set_title(f"DC transfer at gain 1, {label}: worst error {err:.2f} % of the span",
                 fontsize=9)
    # the error of each point, in counts of the 384 bits
    ax2.axhline(0, color="0.5", lw=1)
    ax2.plot([p[0] * 1e3 for p in pts],
             [(p[1] - 0.5 * (1 + p[0] / vref)) * 384 for p in pts], "o", color="C0")
    if dpts:
        ax2.plot([p[0] * 1e3 for p in dpts],
                 [(p[2] - 0.5 * (1 + p[0] / vref)) * 384 for p in dpts], "x", color="C3", ms=8)
    ax2.set_ylabel("off ideal, counts")
    ax2.set_xlabel("input INP - INN, mV")
    ax2.grid(True, lw=0.3)
    return runlib.save(fig, args, "dc", [folder])


if __name__ == "__main__":
    runlib.main(make)
