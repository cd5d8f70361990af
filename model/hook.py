"""Running the Heitrim real-number model from Python (Icarus Verilog 13).

    build(workdir)                         compile model/*.sv with tb_model
    run_bits(exe, params, workdir, tag, ...)   one run, its BS bits
    agree_densities(params, workdir)       the agree hook: ones-densities at
                                           -150, 0, +150 mV with noise off

params maps the model's plusargs to values (benches/model_blocks.py
measures them at the corner). Each function raises ModelError when a tool
is missing, a run fails or its bits can't be read.
"""

import os
import shutil
import subprocess

HERE = os.path.dirname(os.path.abspath(__file__))
SOURCES = ["heitrim_model.sv", "hm_frontend.sv", "hm_integ.sv", "hm_comparator.sv",
           "hm_clkgen.sv", "tb_model.sv"]
N_SETTLE = 64      # the dc bench's settling bits after RSTN's release
N_COUNT = 384      # and its counted bits
DC_INPUTS = (-0.150, 0.0, 0.150)


class ModelError(Exception):
    """The model could not be built or run, or its output read."""


def build(workdir):
    """Compile the model and its drive; returns the vvp executable's path."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    os.makedirs(workdir, exist_ok=True)
    exe = os.path.join(workdir, "heitrim_model.vvp")
    cmd = ["iverilog", "-g2012", "-I", HERE, "-o", exe] + [os.path.join(HERE, s) for s in SOURCES]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(exe):
        raise ModelError(f"iverilog failed: {r.stderr.strip()[:400]}")
    return exe


def plusargs(params):
    out = []
    for k, v in sorted(params.items()):
        if v is True:
            out.append(f"+{k}")
        else:
            out.append(f"+{k}={float(v):.9g}")
    return out


def run_bits(exe, params, workdir, tag, nbits, vin_dc=0.0, amp=0.0, fin=500.0, extra=()):
    """One model run: BS of nbits half periods from the first decision."""
    path = os.path.join(workdir, f"bits_{tag}.txt")
    if os.path.exists(path):
        os.remove(path)
    cmd = ["vvp", "-n", exe, f"+nbits={nbits}", f"+vin_dc={vin_dc:.9g}", f"+amp={amp:.9g}",
           f"+fin={fin:.9g}", f"+out={path}"] + plusargs(params) + list(extra)
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=workdir)
    with open(os.path.join(workdir, f"model_{tag}.log"), "w") as f:
        f.write(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    if r.returncode != 0 or f"wrote {nbits} bits" not in r.stdout:
        raise ModelError(f"model run {tag} failed: {(r.stdout + r.stderr).strip()[-400:]}")
    with open(path) as f:
        words = f.read().split()
    if len(words) != nbits or any(w not in ("0", "1") for w in words):
        raise ModelError(f"model run {tag}: {path} does not hold {nbits} bits")
    return [int(w) for w in words]


def agree_densities(params, workdir, exe=None, inputs=DC_INPUTS):
    """The agree hook: the model's ones-densities at the dc bench's inputs.

    Noise off, gain 1, INN at 0 V, trim 128, from the dc bench's reset
    (RSTN released mid-P1 at 2.25 periods; bits counted from the first
    decision after it, 64 settling bits skipped, 384 counted). Returns one
    density per input, in the order of inputs.
    """
    exe = exe or build(workdir)
    p = dict(params)
    p["noise_off"] = True
    out = []
    for v in inputs:
        tag = f"agree_{'m' if v < 0 else 'p'}{abs(round(v * 1e3)):d}"
        b = run_bits(exe, p, workdir, tag, N_SETTLE + N_COUNT, vin_dc=v)
        counted = b[N_SETTLE:]
        out.append(sum(counted) / len(counted))
    return out
