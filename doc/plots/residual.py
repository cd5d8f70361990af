#!/usr/bin/env python3
"""The datasheet's residual: the offset left after one trim at 27 C, 1.8 V,
held at -40, 27 and 85 C and 1.62, 1.8 and 1.98 V.

    python3 doc/plots/residual.py [OUT_DIR] [-o doc/residual.png] [--corner tt] [--run TEXT]

Reads every run of trim_op at the corner (OUT_DIR/spec/trim_op/CORNER and
CORNER_sample_N): each run's command.log holds the code, and one note line
a hold, "note: hold at T C, V V: R uV (reltol 1e-4: R2 uV)"; each run must
have the nine holds, once each. The plot draws each run's residual against
temperature, a line for each supply, and the limit of +-200 uV.
Fails on a missing folder or log, a garbled hold line or a missing hold.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runlib  # noqa: E402
from runlib import PlotError  # noqa: E402

TEMPS = [-40.0, 27.0, 85.0]
VDDS = [1.62, 1.8, 1.98]
LIMIT_UV = 200.0      # the specification's residual row
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HOLD = re.compile(rf"^note: hold at ({NUM}) C, ({NUM}) V: ({NUM}) uV \(reltol 1e-4: ({NUM}) uV\)\s*$")


def holds(text, where):
    """{(temp, vdd): residual uV} of one run: the nine holds."""
    out = {}
    for line in text.splitlines():
        if not line.startswith("note: hold at"):
            continue
        m = HOLD.match(line)
        if not m:
            raise PlotError(f"{where}: a hold line that can't be read: {line!r}")
        key = (float(m.group(1)), float(m.group(2)))
        if key in out:
            raise PlotError(f"{where}: the hold at {key[0]:g} C, {key[1]:g} V appears twice")
        out[key] = float(m.group(3))
    want = {(t, v) for t in TEMPS for v in VDDS}
    missing = sorted(want - set(out))
    if missing:
        raise PlotError(f"{where}: {len(missing)} of the nine holds missing, first "
                        f"{missing[0][0]:g} C, {missing[0][1]:g} V")
    extra = sorted(set(out) - want)
    if extra:
        raise PlotError(f"{where}: a hold at {extra[0][0]:g} C, {extra[0][1]:g} V is not one of the nine")
    return out


def make():
    args = runlib.arguments(__doc__, os.path.join("doc", "residual.png"))
    found = runlib.runs(args.out_dir, "trim_op", args.corner)
    data = []
    for label, folder in found:
        text = runlib.bench_log(folder)
        h = holds(text, folder)
        code = runlib.figure(text, "code", folder)
        worst = runlib.figure(text, "residual_uv", folder)
        if abs(worst - max(abs(r) for r in h.values())) > 1e-3 * max(1.0, worst):
            raise PlotError(f"{folder}: residual_uv {worst} is not the worst of its holds")
        data.append((label, h, code, worst))
    plt = runlib.pyplot()
    fig, ax = plt.subplots(figsize=(6, 4.2))
    colors = {1.62: "C0", 1.8: "C2", 1.98: "C3"}
    for i, (label, h, code, worst) in enumerate(data):
        for v in VDDS:
            ax.plot(TEMPS, [h[(t, v)] for t in TEMPS], "-o", color=colors[v], ms=2.5,
                    lw=0.8, alpha=0.6 if len(data) > 1 else 1.0,
                    label=f"VDD {v:g} V" if i == 0 else None)
    for y in (LIMIT_UV, -LIMIT_UV):
        ax.axhline(y, color="k", lw=1, ls="--")
    ax.text(TEMPS[0], LIMIT_UV * 0.93, "limit +-200 uV", fontsize=7, va="top")
    top = max(d[3] for d in data)
    where = max(data, key=lambda d: d[3])[0]
    ax.set_xlabel("temperature, C")
    ax.set_ylabel("residual input offset, uV")
    ax.set_xticks(TEMPS)
    ax.set_ylim(-1.15 * max(LIMIT_UV, top), 1.15 * max(LIMIT_UV, top))
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8, loc="lower right")
    what = (f"{len(data)} mismatch samples" if len(data) > 1 else data[0][0])
    ax.set_title(f"Residual after one trim at 27 C, 1.8 V (gain 64), {args.corner}, {what}:\n"
                 f"worst {top:.1f} uV ({where}); codes {min(d[2] for d in data):.0f} "
                 f"to {max(d[2] for d in data):.0f}", fontsize=9)
    return runlib.save(fig, args, "trim_op", [f for _, f in found])


if __name__ == "__main__":
    runlib.main(make)
