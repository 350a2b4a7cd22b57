"""Waveform measurements of the xo26 benches, from ngspice wrdata files."""

import math
import os

import numpy as np

# crystal, as in benches/crystal.spice
L1 = 9.4e-3    # H
C1 = 4e-15     # F
C0 = 2e-12     # F
CL_RATED = 8e-12  # F, rated load
R1 = 60.0      # ohm, typical motional resistance

MIN_ROWS = 5


class MeasureError(Exception):
    """A waveform that cannot be measured."""


def series_freq():
    """Series resonance of the motional arm, Hz."""
    return 1.0 / (2 * math.pi * math.sqrt(L1 * C1))


def load_freq(cl=CL_RATED):
    """Crystal frequency at load capacitance cl (F), Hz."""
    return 1.0 / (2 * math.pi * math.sqrt(L1 * C1 * (C0 + cl) / (C1 + C0 + cl)))


def dead_rate(r1=R1):
    """Envelope decay rate of the crystal with no gain, R1/(2*L1), 1/s."""
    return r1 / (2 * L1)


def env_float(name, default=None):
    """A number from the environment; raises MeasureError if it is unset with no default, or garbled."""
    value = os.environ.get(name)
    if value is None:
        if default is None:
            raise MeasureError(f"environment variable {name} is not set")
        return default
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"environment variable {name}={value!r} is not a number")


def signoff_file(name):
    """Path of a file in $SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder is None:
        raise MeasureError("environment variable SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def _is_number(s):
    try:
        float(s)
        return True
    except ValueError:
        return False


def read_wrdata(path, names):
    """Read a wrdata file; return a dict name -> array for `names`.

    Names are matched case-insensitively against the header line
    (e.g. "time", "v(xi)"). The first name is normally "time", which
    must increase strictly.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as f:
        header = f.readline().split()
        rows = [line.split() for line in f if line.strip()]
    if not header:
        raise MeasureError(f"{path}: empty file or no header line")
    if _is_number(header[0]):
        raise MeasureError(f"{path}: first line holds numbers, not column names "
                           "(write it with 'set wr_vecnames')")
    cols = [h.lower() for h in header]
    index = {}
    for name in names:
        if name.lower() not in cols:
            raise MeasureError(f"{path}: no column '{name}' (columns: {' '.join(header)})")
        index[name] = cols.index(name.lower())
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: only {len(rows)} data rows, need at least {MIN_ROWS}")
    data = np.empty((len(rows), len(cols)))
    for i, row in enumerate(rows):
        if len(row) != len(cols):
            raise MeasureError(f"{path}: line {i + 2} has {len(row)} values, "
                               f"header has {len(cols)}")
        try:
            data[i] = [float(v) for v in row]
        except ValueError:
            raise MeasureError(f"{path}: line {i + 2} is not numeric: {' '.join(row)}")
    if not np.all(np.isfinite(data)):
        bad = int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise MeasureError(f"{path}: line {bad + 2} holds nan or inf")
    out = {name: data[:, j] for name, j in index.items()}
    if "time" in cols:
        t = data[:, cols.index("time")]
        if np.any(np.diff(t) <= 0):
            bad = int(np.argmax(np.diff(t) <= 0))
            raise MeasureError(f"{path}: time does not increase at line {bad + 3}")
    return out


def crossings(t, x, level, edge="rise"):
    """Times where x crosses level, linearly interpolated.

    edge is "rise" or "fall". A sample exactly at level counts once.
    """
    t = np.asarray(t, float)
    d = np.asarray(x, float) - level
    if edge == "rise":
        i = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    elif edge == "fall":
        i = np.nonzero((d[:-1] >= 0) & (d[1:] < 0))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return t[i] - d[i] * (t[i + 1] - t[i]) / (d[i + 1] - d[i])


def frequency(t, x, level):
    """Frequency (Hz) from the rising crossings at level, over whole periods.

    The period is the least-squares slope of crossing time against cycle
    number, so single edge errors at the ends of the record weigh little.
    """
    r = crossings(t, x, level, "rise")
    if len(r) < 3:
        raise MeasureError(f"frequency: {len(r)} rising crossings of {level:g}, need 3")
    return 1.0 / np.polyfit(np.arange(len(r)), r, 1)[0]


def duty_cycle(t, x, level):
    """High time over period in %, over whole periods (rising edge to rising edge)."""
    r = crossings(t, x, level, "rise")
    f = crossings(t, x, level, "fall")
    if len(r) < 2:
        raise MeasureError(f"duty cycle: {len(r)} rising crossings of {level:g}, need 2")
    # first falling edge after each rising edge that starts a whole period
    j = np.searchsorted(f, r[:-1])
    if np.any(j >= len(f)) or np.any(f[np.minimum(j, len(f) - 1)] > r[1:]):
        raise MeasureError("duty cycle: a period has no falling crossing")
    high = f[j] - r[:-1]
    return 100.0 * high.sum() / (r[-1] - r[0])


def envelope(t, x, level=None):
    """Cycle-by-cycle envelope of a sine-like node.

    Cycles run from one rising crossing of level (default: the mean of x)
    to the next. Returns (times, amplitudes): the middle of each whole
    cycle and (max - min)/2 of the samples in it.
    """
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if level is None:
        level = x.mean()
    r = crossings(t, x, level, "rise")
    if len(r) < 3:
        raise MeasureError(f"envelope: {max(len(r) - 1, 0)} whole cycles, need 2")
    k = np.searchsorted(t, r)
    amp = np.array([(x[a:b].max() - x[a:b].min()) / 2 for a, b in zip(k[:-1], k[1:])])
    if np.any(amp <= 0):
        raise MeasureError("envelope: a cycle with no swing")
    return (r[:-1] + r[1:]) / 2, amp


def window_envelope(t, x, period, t0=None):
    """(max - min)/2 of x in whole windows [t0 + k*period, t0 + (k+1)*period).

    Needs no crossing, so it follows an envelope from microvolts while the mean moves.
    Returns (starts, amplitudes).
    """
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    t0 = t[0] if t0 is None else t0
    n = int(math.floor((t[-1] - t0) / period + 1e-9))
    if n < 1:
        raise MeasureError("window envelope: record shorter than one window")
    starts = t0 + period * np.arange(n)
    k = np.searchsorted(t, np.append(starts, starts[-1] + period))
    if np.any(np.diff(k) < 2):
        raise MeasureError("window envelope: a window with fewer than two samples")
    high = np.maximum.reduceat(x[:k[-1]], k[:-1])
    low = np.minimum.reduceat(x[:k[-1]], k[:-1])
    return starts, (high - low) / 2


def startup_figures(times, amps, target, settled_count, band):
    """Time to target, peak, settled level, overshoot and growth time constant of an envelope."""
    times = np.asarray(times, float)
    amps = np.asarray(amps, float)
    above = np.nonzero(amps >= target)[0]
    if len(above) == 0:
        raise MeasureError(f"start-up: the envelope never reaches {target:g} V (highest {amps.max():.4g} V)")
    j = above[0]
    if j == 0:
        raise MeasureError("start-up: the envelope starts above the target")
    reach = times[j - 1] + (target - amps[j - 1]) * (times[j] - times[j - 1]) / (amps[j] - amps[j - 1])
    if len(amps) - j < settled_count:
        raise MeasureError(f"start-up: {len(amps) - j} windows after the target, need {settled_count}")
    settled = amps[-settled_count:].mean()
    peak = amps[j:].max()

    first_top = np.nonzero(amps >= band[1])[0][0]
    grow = np.nonzero(amps[:first_top] >= band[0])[0]
    if len(grow) < 10:
        raise MeasureError(f"start-up: {len(grow)} windows between {band[0]:g} V and {band[1]:g} V, need 10")
    slope = np.polyfit(times[grow], np.log(amps[grow]), 1)[0]
    if slope <= 0:
        raise MeasureError("start-up: the envelope does not grow")
    return {"t_target_us": 1e6 * reach, "peak_mv": 1e3 * peak, "settled_mv": 1e3 * settled,
            "overshoot_pct": 100 * (peak - settled) / settled, "growth_tau_us": 1e6 / slope}


def envelope_rate(times, amps):
    """d ln(A)/dt in 1/s by least squares (negative = decaying)."""
    if len(times) < 2:
        raise MeasureError("envelope rate: need at least 2 cycles")
    return float(np.polyfit(times, np.log(amps), 1)[0])


def cycle_means(t, x, period, t0=None):
    """Means of x over whole cycles [t0 + k*period, t0 + (k+1)*period].

    Exact for the piecewise-linear waveform. Returns (starts, means).
    """
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    t0 = t[0] if t0 is None else t0
    if t0 < t[0]:
        raise MeasureError(f"cycle means: start {t0:g} s is before the record ({t[0]:g} s)")
    n = int(math.floor((t[-1] - t0) / period + 1e-9))
    if n < 1:
        raise MeasureError("cycle means: record shorter than one cycle")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (x[1:] + x[:-1]) / 2)))
    edges = t0 + period * np.arange(n + 1)
    a = np.interp(edges, t, area)
    return edges[:-1], np.diff(a) / period


def settle_time(starts, means, period, tol=5e-3, final_share=0.1, min_final=20):
    """First time after which every later cycle mean stays within tol of the final value.

    The final value is the mean of the last cycles (final_share of them,
    at least min_final). The record must hold at least 2*min_final cycles
    and those last cycles must stay within tol/2 of the final value, else
    it is too short to judge and MeasureError is raised.
    Returns (time, final).
    """
    means = np.asarray(means, float)
    n = len(means)
    if n < 2 * min_final:
        raise MeasureError(f"settling: {n} cycles, need {2 * min_final}")
    m = max(min_final, int(n * final_share))
    final = means[-m:].mean()
    if np.max(np.abs(means[-m:] - final)) > tol / 2:
        raise MeasureError("settling: still moving in its last cycles, record too short to judge")
    out = np.nonzero(np.abs(means - final) > tol)[0]
    if len(out) == 0:
        return float(starts[0]), float(final)
    return float(starts[out[-1]] + period), float(final)


def worst_settle(t, nodes, period, t0=None, tol=5e-3):
    """Latest settle time over several nodes.

    nodes is a dict name -> samples. Returns (time, name).
    """
    worst = None
    for name, x in nodes.items():
        starts, means = cycle_means(t, x, period, t0)
        try:
            ts, _ = settle_time(starts, means, period, tol)
        except MeasureError as e:
            raise MeasureError(f"{name}: {e}")
        if worst is None or ts > worst[0]:
            worst = (ts, name)
    if worst is None:
        raise MeasureError("settling: no nodes given")
    return worst


def full_swing_rises(t, x, low, high):
    """Times where x rises through high after it was last below low (a Schmitt trigger).

    A rise that starts between low and high, or before x was first
    seen below low, is not counted.
    """
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    state = np.full(len(x), -1)
    state[x < low] = 0
    state[x >= high] = 1
    seen = np.where(state >= 0, np.arange(len(x)), 0)
    seen = np.maximum.accumulate(seen)
    held = np.where(state[seen] >= 0, state[seen], -1)
    i = np.nonzero((held[:-1] == 0) & (held[1:] == 1))[0]
    return t[i] + (high - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


def missing_pulses(t, xi, clk, low, high):
    """XI cycles without exactly one full-swing CLK pulse.

    XI cycles run between rising crossings of XI's mean, as in envelope().
    A CLK pulse is a rise through high after a stay below low. The cycle
    boundaries are moved to half a cycle from the mean phase of the CLK
    pulses, so a buffer delay or an inverted CLK cannot put an edge on a
    boundary. Returns (missing, cycles judged).
    """
    t = np.asarray(t, float)
    xi = np.asarray(xi, float)
    r = crossings(t, xi, xi.mean(), "rise")
    if len(r) < 3:
        raise MeasureError(f"missing pulses: {max(len(r) - 1, 0)} whole XI cycles, need 2")
    n = len(r) - 1
    rises = full_swing_rises(t, clk, low, high)
    rises = rises[(rises >= r[0]) & (rises <= r[-1])]
    if len(rises) == 0:
        return n, n
    position = np.interp(rises, r, np.arange(len(r)))
    angle = 2 * math.pi * (position % 1.0)
    centre = (math.atan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * math.pi)) % 1.0
    offset = centre - 0.5
    first = 0 if offset >= 0 else 1
    last = int(math.floor(n - 1 - offset + 1e-9))
    if last < first:
        raise MeasureError("missing pulses: no whole cycle between the shifted boundaries")
    edges = np.arange(first, last + 2) + offset
    counts, _ = np.histogram(position, bins=edges)
    return int(np.count_nonzero(counts != 1)), len(counts)
