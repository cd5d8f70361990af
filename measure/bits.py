"""Bit-stream measurements of the Heitrim channel.

Product code of the dc bench: it reads the waveform that ngspice writes
(wrdata: time, value pairs), samples the bit outputs at known times, counts
ones and turns a ones-density into an input estimate and a DC error, as the
specification defines them (How the figures are defined: full scale, DC
error, agreement).

    V_est = (2 d - 1) * V_REF_IN
    error = |V_est - V_in| / 400 mV          (share of the input span)
    agree = |d_model - d_transistors| * 2 * V_REF_IN / 400 mV

V_REF_IN is fixed by design values (reference voltage, capacitor ratio,
gain), never fitted to a run: see v_ref_in().

Every function refuses what it can't read: a missing file, a line that is
not numbers, a sample time outside the record, a level that is neither low
nor high, an empty list. It raises MeasureError; it never returns a zero or
a pass in place of a figure.
"""

import math

SPAN_V = 0.4  # full-scale input span at gain 1: +-200 mV


class MeasureError(Exception):
    """A measurement could not be made from what it was given."""


def v_ref_in(vrefp, vrefn, cdac_over_cs=1.0, gain=1.0):
    """Nominal input-referred reference: (VREFP - VREFN) * Cdac / Cs / G."""
    if gain <= 0 or cdac_over_cs <= 0:
        raise MeasureError("gain and capacitor ratio must be positive")
    if vrefp <= vrefn:
        raise MeasureError("VREFP must lie above VREFN")
    return (vrefp - vrefn) * cdac_over_cs / gain


def read_wrdata(path, ncols):
    """Read an ngspice wrdata file of ncols (time, value) pairs.

    Returns (times, [values of column 0], [values of column 1], ...).
    """
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasureError(f"can't read {path}: {e}") from e
    times = []
    cols = [[] for _ in range(ncols)]
    for n, line in enumerate(lines, 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2 * ncols:
            raise MeasureError(f"{path}:{n}: {len(parts)} fields, expected {2 * ncols}")
        try:
            nums = [float(p) for p in parts]
        except ValueError as e:
            raise MeasureError(f"{path}:{n}: not a number: {line[:60]}") from e
        if any(math.isnan(x) for x in nums):
            raise MeasureError(f"{path}:{n}: nan")
        times.append(nums[0])
        for k in range(ncols):
            cols[k].append(nums[2 * k + 1])
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    for a, b in zip(times, times[1:]):
        if b < a:
            raise MeasureError(f"{path}: time runs backwards at {b}")
    return (times, *cols)


def level_at(times, values, t):
    """Value at time t, linearly interpolated; t must lie inside the record."""
    if not times or len(times) != len(values):
        raise MeasureError("empty or ragged record")
    if t < times[0] or t > times[-1]:
        raise MeasureError(f"sample time {t:.4g} s is outside the record "
                           f"({times[0]:.4g} to {times[-1]:.4g} s)")
    lo, hi = 0, len(times) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if times[mid] <= t:
            lo = mid
        else:
            hi = mid
    t0, t1 = times[lo], times[hi]
    if t1 == t0:
        return values[hi]
    return values[lo] + (values[hi] - values[lo]) * (t - t0) / (t1 - t0)


def sample_bits(times, values, t_first, step, count, vdd):
    """Bits sampled at t_first + k * step, k = 0 .. count - 1.

    A level above 0.7 VDD is 1, below 0.3 VDD is 0; anything between is an
    unresolved bit and fails the measurement.
    """
    if count <= 0 or step <= 0 or vdd <= 0:
        raise MeasureError("count, step and vdd must be positive")
    bits = []
    for k in range(count):
        t = t_first + k * step
        v = level_at(times, values, t)
        if v > 0.7 * vdd:
            bits.append(1)
        elif v < 0.3 * vdd:
            bits.append(0)
        else:
            raise MeasureError(f"bit {k} at {t:.6g} s is at {v:.3f} V, neither low nor high")
    return bits


def sample_levels(times, values, t_first, step, count, vdd):
    """Like sample_bits, but a level between 0.3 and 0.7 VDD gives None.

    For a check that compares two bit outputs: an unresolved bit is kept as
    None, which count_differ counts as a difference and density refuses.
    """
    if count <= 0 or step <= 0 or vdd <= 0:
        raise MeasureError("count, step and vdd must be positive")
    out = []
    for k in range(count):
        v = level_at(times, values, t_first + k * step)
        out.append(1 if v > 0.7 * vdd else 0 if v < 0.3 * vdd else None)
    return out


def density(bits):
    """Ones-density of a bit list."""
    if not bits:
        raise MeasureError("no bits to count")
    if any(b not in (0, 1) for b in bits):
        raise MeasureError("a bit is neither 0 nor 1")
    return sum(bits) / len(bits)


def v_est(d, vrefin):
    """Input estimate from a ones-density."""
    if not 0.0 <= d <= 1.0:
        raise MeasureError(f"density {d} is outside 0..1")
    return (2.0 * d - 1.0) * vrefin


def error_fs_pct(d, vin, vrefin, span=SPAN_V):
    """DC error of one input, percent of the input span."""
    return abs(v_est(d, vrefin) - vin) / span * 100.0


def worst_error_fs_pct(pairs, vrefin, span=SPAN_V):
    """Worst DC error over (density, input) pairs, percent of the span."""
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("no inputs")
    return max(error_fs_pct(d, vin, vrefin, span) for d, vin in pairs)


def agree_fs_pct(d_model, d_tran, vrefin, span=SPAN_V):
    """Agreement of two densities, percent of the span."""
    for d in (d_model, d_tran):
        if not 0.0 <= d <= 1.0:
            raise MeasureError(f"density {d} is outside 0..1")
    return abs(d_model - d_tran) * 2.0 * vrefin / span * 100.0


def interleave_d(d0_bits, d1_bits):
    """The bit order that D[1:0] stands for: D0 of a period first, then D1."""
    if len(d0_bits) != len(d1_bits):
        raise MeasureError("D0 and D1 have different lengths")
    out = []
    for a, b in zip(d0_bits, d1_bits):
        out += [a, b]
    return out


def level_changes(times, values, vdd):
    """Times at which a logic level crosses half the supply, with the new level.

    Returns [(t, 1 or 0), ...] in time order; t is linearly interpolated
    between the two samples that straddle vdd / 2.
    """
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    if len(times) < 2 or len(times) != len(values):
        raise MeasureError("empty or ragged record")
    half = vdd / 2.0
    out = []
    for k in range(1, len(times)):
        v0, v1 = values[k - 1], values[k]
        if (v0 > half) == (v1 > half):
            continue
        t0, t1 = times[k - 1], times[k]
        t = t0 + (half - v0) * (t1 - t0) / (v1 - v0)
        out.append((t, 1 if v1 > half else 0))
    return out


def q_overturns(times, values, t_first_edge, half_period, count, t_settle, vdd):
    """Changes of the comparator's output Q after its decision.

    Half period k runs from its clock edge e_k = t_first_edge + k *
    half_period to e_(k+1). The comparator decides just after e_k, so Q may
    change once, before e_k + t_settle (the decision plus a few ns). Every
    change at or after e_k + t_settle, and every change beyond the first
    before it, overturns the decision: the DAC and the registers would use
    another bit than the comparator took. Returns the overturns as
    [(k, t), ...]; their number is the figure.
    """
    if count <= 0 or half_period <= 0:
        raise MeasureError("count and half_period must be positive")
    if not 0.0 < t_settle < half_period:
        raise MeasureError("t_settle must lie inside the half period")
    t_end = t_first_edge + count * half_period
    if t_first_edge < times[0] or t_end > times[-1]:
        raise MeasureError(f"half periods {t_first_edge:.4g} to {t_end:.4g} s are not all "
                           f"inside the record ({times[0]:.4g} to {times[-1]:.4g} s)")
    firsts = set()
    out = []
    for t, _ in level_changes(times, values, vdd):
        if t < t_first_edge or t >= t_end:
            continue
        k = int((t - t_first_edge) // half_period)
        k = min(k, count - 1)
        early = t < t_first_edge + k * half_period + t_settle
        if early and k not in firsts:
            firsts.add(k)
            continue
        out.append((k, t))
    return out


def q_decision_delays(times, values, t_first_edge, half_period, count, vdd):
    """Delay from each clock edge to Q's first change in its half period.

    Half periods in which Q keeps its level give no entry. The largest
    delay shows how much of q_overturns' t_settle the decisions use.
    """
    if count <= 0 or half_period <= 0:
        raise MeasureError("count and half_period must be positive")
    t_end = t_first_edge + count * half_period
    if t_first_edge < times[0] or t_end > times[-1]:
        raise MeasureError("half periods are not all inside the record")
    seen, out = set(), []
    for t, _ in level_changes(times, values, vdd):
        if t < t_first_edge or t >= t_end:
            continue
        k = min(int((t - t_first_edge) // half_period), count - 1)
        if k not in seen:
            seen.add(k)
            out.append(t - (t_first_edge + k * half_period))
    return out


def count_differ(a, b):
    """Number of places in which two equal-length bit lists differ.

    An unresolved bit (None) on either side counts as a difference.
    """
    if len(a) != len(b):
        raise MeasureError("bit lists of different lengths")
    return sum(1 for x, y in zip(a, b) if x is None or y is None or x != y)


def long_first_steps(times, edges, limit):
    """Clock edges after which the simulator's first step is longer than limit.

    times are a transient's accepted points (wrdata writes every one);
    edges are the moments at which the clock source's ramps start. The
    first step after an edge is the distance from the last point at or
    before it to the next point. A first step longer than a tenth of the
    ramp crosses most of it at once (the dc bench's clock breakpoints,
    Design failures). Returns [(edge, step), ...]; every edge must lie
    inside the record.
    """
    if limit <= 0:
        raise MeasureError("limit must be positive")
    if len(times) < 2:
        raise MeasureError("fewer than two time points")
    out = []
    for e in edges:
        if e < times[0] or e >= times[-1]:
            raise MeasureError(f"edge {e:.6g} s is outside the record "
                               f"({times[0]:.4g} to {times[-1]:.4g} s)")
        lo, hi = 0, len(times) - 1
        while hi - lo > 1:          # last point at or before e: times[lo]
            mid = (lo + hi) // 2
            if times[mid] <= e * (1 + 1e-12):
                lo = mid
            else:
                hi = mid
        step = times[lo + 1] - times[lo]
        if step > limit:
            out.append((e, step))
    return out
