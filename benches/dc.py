#!/usr/bin/env python3
"""dc bench (command): the whole channel's DC transfer at gain 1.

For each input of -150, 0 and +150 mV (INN at 0 V) it writes one deck,
title + $SIGNOFF_HEADER + $SIGNOFF_NETLIST + `.param vin=...` + the body in
benches/dc_body.sp, and runs the three decks as three ngspice processes of
one thread each, at once. From each run it samples the bit outputs after
RSTN's release, skips 64 bits of settling and counts the ones of the next
384 bits twice: from BS (one bit each half period) and from D[1:0] (two
bits each period, one period late). It prints

    error_fs_pct      worst DC error over the three inputs, counted from the
                      bit stream BS (the locked rows dc_typ and dc_all)
    error_fs_d_pct    the same counted from D[1:0], printed only when every
                      bit of D[1:0] resolved to a level
    d_unresolved      bits of D[1:0] that sat between the levels
    bs_d_differ       bits in which BS and D[1:0] disagree, an unresolved
                      bit counting as a disagreement (design review R4)
    density_*         the ones-density of each input (from BS)
    ngspice_s         the longest of the three runs' wall time

and exits non-zero when a run fails or a measurement can't be made.
"""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from measure import bits  # noqa: E402

VINS = [(-0.150, "m150"), (0.0, "0"), (0.150, "p150")]
T = 1.0 / 512e3          # CLK period
T_CLK0 = 101e-9          # 50 % point of CLK's first rising edge (body: 100 ns delay, 2 ns edge)
T_DEC0 = T_CLK0 + 2.5 * T  # first decision after RSTN's release (falling edge of period 2)
N_SETTLE = 64
N_COUNT = 384
VREFP, VREFN = 1.1, 0.7  # the body's reference sources
CDAC_OVER_CS = 1.0       # integ1: Cdac = Cs = 2 pF (design value)
ERROR_WORDS = re.compile(r"^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|"
                         r"could not find a valid modelname", re.M)


def fail(msg):
    print(f"dc: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if not v:
        fail(f"{name} is not set: run under signoff")
    return v


def run_one(vin, tag, header, netlist, body, outdir, corner):
    wd = os.path.join(outdir, f"dc_{tag}")
    os.makedirs(wd, exist_ok=True)
    deck = os.path.join(wd, "dc.sp")
    with open(deck, "w") as f:
        f.write(f"* dc bench, vin = {vin} V, at {corner}, written by benches/dc.py\n")
        f.write(header)
        f.write(netlist)
        f.write(f".param vin={vin}\n")
        f.write(body.replace("$ROOT", ROOT))
    t0 = time.time()
    with open(os.path.join(wd, "dc.log"), "w") as log:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=wd, stdout=log,
                             stderr=subprocess.STDOUT)
    secs = time.time() - t0
    text = open(os.path.join(wd, "dc.log")).read()
    if rc != 0 or ERROR_WORDS.search(text):
        return tag, wd, secs, f"ngspice failed (exit {rc}), see {wd}/dc.log"
    return tag, wd, secs, None


def main():
    header = open(env("SIGNOFF_HEADER")).read()
    netlist = open(env("SIGNOFF_NETLIST")).read()
    outdir = env("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd = float(env("SIGNOFF_VDD"))
    body = open(os.path.join(ROOT, "benches", "dc_body.sp")).read()

    with ThreadPoolExecutor(max_workers=3) as ex:
        futs = [ex.submit(run_one, vin, tag, header, netlist, body, outdir, corner)
                for vin, tag in VINS]
        results = [f.result() for f in futs]
    for tag, wd, secs, err in results:
        if err:
            fail(f"input {tag}: {err}")

    vrefin = bits.v_ref_in(VREFP, VREFN, CDAC_OVER_CS, gain=1.0)
    pairs_bs, pairs_d, differ, unresolved = [], [], 0, 0
    for (vin, tag), (_, wd, secs, _) in zip(VINS, results):
        try:
            t, bs, d0, d1 = bits.read_wrdata(os.path.join(wd, "dc_bits.txt"), 3)
            # BS: bit j is valid from its decision edge + gap until the next edge
            bs_bits = bits.sample_bits(t, bs, T_DEC0 + N_SETTLE * T / 2 + T / 4,
                                       T / 2, N_COUNT, vdd)
            # D[1:0]: bits 2j and 2j+1 (a_k, b_k of one period) stand on D0, D1
            # two periods after the period that decided them, sampled mid-period
            k0 = 2 + N_SETTLE // 2        # period of the first counted pair
            t_d = T_CLK0 + (k0 + 2) * T + T / 2
            d0_bits = bits.sample_levels(t, d0, t_d, T, N_COUNT // 2, vdd)
            d1_bits = bits.sample_levels(t, d1, t_d, T, N_COUNT // 2, vdd)
            d_bits = bits.interleave_d(d0_bits, d1_bits)
        except bits.MeasureError as e:
            fail(f"input {tag}: {e}")
        dens_bs = bits.density(bs_bits)
        differ += bits.count_differ(bs_bits, d_bits)
        unresolved += sum(1 for b in d_bits if b is None)
        pairs_bs.append((dens_bs, vin))
        print(f"density_{tag} = {dens_bs:.6f}")
        if None not in d_bits:
            dens_d = bits.density(d_bits)
            pairs_d.append((dens_d, vin))
            print(f"density_d_{tag} = {dens_d:.6f}")
    e_bs = bits.worst_error_fs_pct(pairs_bs, vrefin)
    print(f"error_fs_pct = {e_bs:.4f}")
    if len(pairs_d) == len(VINS):
        print(f"error_fs_d_pct = {bits.worst_error_fs_pct(pairs_d, vrefin):.4f}")
    print(f"d_unresolved = {unresolved}")
    print(f"bs_d_differ = {differ}")
    print(f"ngspice_s = {max(r[2] for r in results):.1f}")


if __name__ == "__main__":
    main()
