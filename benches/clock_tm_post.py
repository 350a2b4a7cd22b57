"""Test-mode clock figures of the clock_tm bench, from $SIGNOFF_DIR/clock_tm.txt."""

import os
import sys

import xomeasure as xm

LOW_SHARE = 0.1
HIGH_SHARE = 0.9
MIN_CYCLES = 250


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder is None:
        raise xm.MeasureError("environment variable SIGNOFF_DIR is not set")
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise xm.MeasureError("environment variable SIGNOFF_VDD is not set")
    try:
        vdd = float(value)
    except ValueError:
        raise xm.MeasureError(f"environment variable SIGNOFF_VDD={value!r} is not a number")
    if not vdd > 0:
        raise xm.MeasureError(f"SIGNOFF_VDD={value!r} is not a supply voltage")

    d = xm.read_wrdata(os.path.join(folder, "clock_tm.txt"), ["time", "v(xi)", "v(clk)"])
    t = d["time"]
    times, amps = xm.envelope(t, d["v(xi)"])
    share = xm.envelope_rate(times, amps) / xm.dead_rate()
    missing, cycles = xm.missing_pulses(t, d["v(xi)"], d["v(clk)"], LOW_SHARE * vdd, HIGH_SHARE * vdd)
    if cycles < MIN_CYCLES:
        raise xm.MeasureError(f"{cycles} XI cycles judged, need {MIN_CYCLES}")

    print(f"tm_xi_peak_mv = {1e3 * amps.mean():.2f}")
    print(f"tm_xi_rate_share = {share:.4f}")
    print(f"tm_cycles = {cycles}")
    print(f"tm_missing_pulses = {missing}")


if __name__ == "__main__":
    try:
        main()
    except xm.MeasureError as e:
        sys.exit(f"clock_tm_post: {e}")
