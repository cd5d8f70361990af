#!/usr/bin/env python3
"""Writes the made-up model run folder for tests/test_plots.py (generated;
run from the project's root to make it again):

    python3 tests/cases/plots_model/make_case.py

spec/model/tt/bits_worst.txt: 16384 bits of an ideal second-order
modulator (no model, no circuit: NTF = (1 - z^-1)^2 in the
error-feedback form below), a sine of 0.25 of full scale (100 mV of
0.4 V) at 500 Hz (bin 8 at fs 1.024 MHz), deterministic. spec/model/tt/command.txt (renamed command.log by the tests):
the lines of the model bench that the plot reads, with sndr_db as
measure/sndr.py gives for these bits.
"""

import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.abspath(os.path.join(HERE, "..", "..", "..")))
from measure import sndr as sndr_m  # noqa: E402

FS, FIN, AMP, BAND, N = 1.024e6, 500.0, 0.25, 2000.0, 1 << 14


def bits():
    # NTF = (1 - z^-1)^2: v = u + 2 e[n-1] - e[n-2] quantised, e = q - v
    e1 = e2 = 0.0
    out = []
    for n in range(N):
        u = AMP * math.sin(2 * math.pi * FIN * n / FS)
        v = u - 2 * e1 + e2
        q = 1.0 if v >= 0 else -1.0
        e2, e1 = e1, q - v
        out.append(1 if q > 0 else 0)
    return out


def main():
    run = os.path.join(HERE, "spec", "model", "tt")
    os.makedirs(run, exist_ok=True)
    b = bits()
    with open(os.path.join(run, "bits_worst.txt"), "w") as f:
        f.write("".join(f"{x}\n" for x in b))
    s = sndr_m.sndr_bits(b, FS, FIN, BAND)[0]
    with open(os.path.join(run, "command.txt"), "w") as f:
        f.write("note: a made-up run folder for tests/test_plots.py (tests/cases/plots_model/make_case.py)\n"
                f"sndr_hi_db = {s:.3f}\n"
                f"sndr_opp_db = {s + 9.5:.3f}\n"
                "note: the worse direction is hi\n"
                f"note: kept {N} bits of hi (the worse direction) in bits_worst.txt: "
                f"fs {FS:.6g} Hz, input {FIN:g} Hz at {AMP * 400:g} mV, band {BAND:g} Hz\n"
                f"sndr_db = {s:.3f}\n"
                "model_s = 1.0\n")
    print(f"wrote {run}: {N} bits, sndr {s:.3f} dB")


if __name__ == "__main__":
    main()
