"""Test-mode clock figures of the clock_tm bench, from $SIGNOFF_DIR/clock_tm.txt."""

import sys

import xomeasure as xm

LOW_SHARE = 0.1
HIGH_SHARE = 0.9
MIN_CYCLES = 250


def main():
    path = xm.signoff_file("clock_tm.txt")
    vdd = xm.env_float("SIGNOFF_VDD")
    if not vdd > 0:
        raise xm.MeasureError(f"SIGNOFF_VDD={vdd} is not a supply voltage")

    d = xm.read_wrdata(path, ["time", "v(xi)", "v(clk)"])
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
