"""CLK edges of the dead_crystal bench, from $SIGNOFF_DIR/dead_crystal.txt."""

import sys

import numpy as np

import xomeasure as xm

LOW_SHARE = 0.1
HIGH_SHARE = 0.9
MIN_CYCLES = 2000


def full_swings(t, clk, low, high):
    """Rises through high after a stay below low, and falls through low after a stay above high."""
    clk = np.asarray(clk, float)
    rises = xm.full_swing_rises(t, clk, low, high)
    falls = xm.full_swing_rises(t, -clk, -high, -low)
    return len(rises) + len(falls)


def main():
    path = xm.signoff_file("dead_crystal.txt")
    vdd = xm.env_float("SIGNOFF_VDD")
    if not vdd > 0:
        raise xm.MeasureError(f"SIGNOFF_VDD={vdd} is not a supply voltage")

    d = xm.read_wrdata(path, ["time", "v(xi)", "v(clk)"])
    t = d["time"]
    _, amps = xm.envelope(t, d["v(xi)"])
    if len(amps) < MIN_CYCLES:
        raise xm.MeasureError(f"{len(amps)} XI cycles, need {MIN_CYCLES}")
    edges = full_swings(t, d["v(clk)"], LOW_SHARE * vdd, HIGH_SHARE * vdd)

    print(f"dead_xi_first_mv = {1e3 * amps[:10].mean():.3f}")
    print(f"dead_xi_last_mv = {1e3 * amps[-10:].mean():.3f}")
    print(f"dead_cycles = {len(amps)}")
    print(f"clk_edges = {edges}")


if __name__ == "__main__":
    try:
        main()
    except xm.MeasureError as e:
        sys.exit(f"dead_crystal_post: {e}")
