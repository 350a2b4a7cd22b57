"""Start-up figures of the whole macro from rest, from $SIGNOFF_DIR/startup.txt."""

import sys

import numpy as np

import xomeasure as xm

TARGET_V = 0.4
SETTLED_CYCLES = 2000
GROWTH_BAND = (5e-3, 0.1)


def main():
    path = xm.signoff_file("startup.txt")
    d = xm.read_wrdata(path, ["time", "v(xi)", "v(xdut.vctrl)"])
    period = 1 / xm.load_freq()
    starts, amps = xm.window_envelope(d["time"], d["v(xi)"], period)
    figures = xm.startup_figures(starts + period / 2, amps, TARGET_V, SETTLED_CYCLES, GROWTH_BAND)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")

    keep = slice(None, None, 20)
    vctrl = np.interp(starts[keep] + period / 2, d["time"], d["v(xdut.vctrl)"])
    np.savetxt(xm.signoff_file("envelope.csv"), np.column_stack([starts[keep] + period / 2, amps[keep], vctrl]),
               delimiter=",", header="time_s,xi_amplitude_v,vctrl_v", comments="")


if __name__ == "__main__":
    try:
        main()
    except xm.MeasureError as e:
        sys.exit(f"startup_post: {e}")
