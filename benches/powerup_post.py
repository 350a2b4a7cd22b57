"""settle_us of the powerup bench, from $SIGNOFF_DIR/powerup.txt."""

import sys

import xomeasure as xm

NODES = ["v(xi)", "v(xo)", "bufin", "v(xdut.vctrl)", "v(xdut.vdet)", "v(xdut.vref)", "vpc", "pd2"]


def main():
    path = xm.signoff_file("powerup.txt")
    ramp_end = xm.env_float("POWERUP_RAMP_END", 10e-6)
    d = xm.read_wrdata(path, ["time"] + NODES)
    period = 1 / xm.load_freq()
    ts, node = xm.worst_settle(d["time"], {n: d[n] for n in NODES}, period, t0=ramp_end)
    print(f"settle_us = {1e6 * (ts - ramp_end):.3f}")
    print(f"last to settle: {node}")


if __name__ == "__main__":
    try:
        main()
    except xm.MeasureError as e:
        sys.exit(f"powerup_post: {e}")
