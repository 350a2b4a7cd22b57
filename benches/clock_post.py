"""f_err_ppm and duty_pct of the clock bench, from $SIGNOFF_DIR/clock.txt."""

import sys

import xomeasure as xm

SUSTAIN_SHARE = -0.05  # envelope rate share above which the oscillation counts as sustained
PEAK_CYCLES = 10       # last cycles averaged for xi_peak_mv


def main():
    """Print the figures; returns them as a dict."""
    path = xm.signoff_file("clock.txt")
    vdd = xm.env_float("SIGNOFF_VDD")
    r1 = xm.env_float("CLOCK_R1", xm.R1)
    d = xm.read_wrdata(path, ["time", "v(xi)", "v(clk)"])
    t = d["time"]

    times, amps = xm.envelope(t, d["v(xi)"])
    share = xm.envelope_rate(times, amps) / xm.dead_rate(r1)
    figures = {"xi_rate_share": share, "xi_peak_mv": 1e3 * amps[-PEAK_CYCLES:].mean()}
    print(f"xi_rate_share = {share:.4f}")
    print(f"xi_peak_mv = {figures['xi_peak_mv']:.2f}")
    if share <= SUSTAIN_SHARE:
        print(f"not sustained: XI envelope decays at {-100 * share:.1f} % of R1/(2*L1), "
              "no frequency or duty reported")
        return figures
    f = xm.frequency(t, d["v(clk)"], vdd / 2)
    figures["f_err_ppm"] = 1e6 * (f / xm.load_freq() - 1)
    figures["duty_pct"] = xm.duty_cycle(t, d["v(clk)"], vdd / 2)
    print(f"f_err_ppm = {figures['f_err_ppm']:.3f}")
    print(f"duty_pct = {figures['duty_pct']:.3f}")
    return figures


if __name__ == "__main__":
    try:
        main()
    except xm.MeasureError as e:
        sys.exit(f"clock_post: {e}")
