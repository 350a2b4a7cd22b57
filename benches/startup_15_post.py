"""Start-up from rest on a 15 ohm crystal: pin excursions, core current floor and settling."""

import sys

import numpy as np

import xomeasure as xm

TARGET_V = 0.4
SETTLED_CYCLES = 1000
GROWTH_BAND = (5e-3, 0.1)
SETTLE_SHARE = 0.02
COLUMNS = ["time", "v(xi)", "v(xo)", "v(xdut.vctrl)", "v(xdut.xota.hold)", "i(v.xdut.vcore)"]


def first_reach(starts, amps, level):
    """Start of the first window whose amplitude reaches level."""
    above = np.nonzero(np.asarray(amps) >= level)[0]
    if len(above) == 0:
        raise xm.MeasureError(f"the envelope never reaches {level:g} V (highest {np.max(amps):.4g} V)")
    return float(starts[above[0]])


def least_mean(time, values, period, after):
    """Lowest whole-cycle mean of values from the first cycle that starts at or after `after`."""
    starts, means = xm.cycle_means(time, values, period)
    keep = starts >= after
    if not np.any(keep):
        raise xm.MeasureError(f"no whole cycle after {1e6 * after:.4g} us")
    index = np.nonzero(keep)[0][np.argmin(means[keep])]
    return float(means[index]), float(starts[index])


def settling(starts, amps, period, share, count):
    """End of the last window whose amplitude lies more than share away from the settled level.

    The settled level is the mean of the last count windows, which must themselves lie within
    half that band, or the record is too short to judge.
    """
    amps = np.asarray(amps, float)
    if len(amps) < 2 * count:
        raise xm.MeasureError(f"settling: {len(amps)} windows, need {2 * count}")
    final = amps[-count:].mean()
    if np.max(np.abs(amps[-count:] - final)) > share * final / 2:
        raise xm.MeasureError("settling: the envelope still moves in its last windows, record too short")
    out = np.nonzero(np.abs(amps - final) > share * final)[0]
    if len(out) == 0:
        return float(starts[0]), float(final)
    return float(starts[out[-1]] + period), float(final)


def figures(data, period):
    time = data["time"]
    starts, amps = xm.window_envelope(time, data["v(xi)"], period)
    result = xm.startup_figures(starts + period / 2, amps, TARGET_V, SETTLED_CYCLES, GROWTH_BAND)
    reach = first_reach(starts, amps, TARGET_V)
    settle, _ = settling(starts, amps, period, SETTLE_SHARE, SETTLED_CYCLES)
    core, core_at = least_mean(time, data["i(v.xdut.vcore)"], period, reach)
    xi_trough = float(data["v(xi)"].min())
    settled_from = starts[-SETTLED_CYCLES]
    settled_trough = float(data["v(xi)"][time >= settled_from].min())
    result.update({
        "settle_us": 1e6 * settle,
        "xi_min_v": xi_trough,
        "xo_min_v": float(data["v(xo)"].min()),
        "xi_settled_min_v": settled_trough,
        "xi_excess_mv": 1e3 * (settled_trough - xi_trough),
        "core_min_ua": 1e6 * core,
        "core_min_at_us": 1e6 * core_at,
        "vctrl_max_v": float(data["v(xdut.vctrl)"][time >= reach].max()),
    })
    return result


def main():
    data = xm.read_wrdata(xm.signoff_file("startup_15.txt"), COLUMNS)
    for name, value in figures(data, 1 / xm.load_freq()).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except xm.MeasureError as error:
        sys.exit(f"startup_15_post: {error}")
