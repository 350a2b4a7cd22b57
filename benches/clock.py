"""Clock bench: xo26 on the crystal at the settled state of its amplitude loop, buffered clock
frequency and duty (figures printed by clock_post)."""

import argparse
import sys

import clock_post
import regulation as reg
import xomeasure as xm

POINTS_PER_CYCLE = 1000  # keeps the trapezoidal frequency error near 3 ppm
LEAD_CYCLES = 30         # the buffer's bias and the detector's inner nodes settle from the preset
WINDOW_CYCLES = 100      # judged cycles: f, duty and the envelope's rate for the sustain rule

# XI starts 0.5 % below the model's level, with the means of that amplitude at the same current.
# A start above the set point lets the OTA cut the core current through R_z at once, so the
# envelope decays through the short window (xi_rate_share -0.050 at tt from the model's level).
# A start further below kicks VCTRL down through R_z instead, and the core's load moves with the
# current: 1.5 % below read f_err_ppm 16.8 at tt and 41.9 at fast_cold, against -0.2 at tt from
# the model's level.
AMPLITUDE_SHARE = 0.995


def clock_deck(header, netlist, vdd, data, motional, initial, lead, window, points):
    period = 1 / xm.load_freq()
    step = period / points
    conditions = " ".join(f"{node}={value:.5g}" for node, value in initial.items())
    return reg.circuit(header, netlist, vdd, xm.R1, motional) + f"""
.ic {conditions}
.tran {step:.4e} {(lead + window) * period:.6e} {lead * period:.6e} {step:.4e}

.control
set wr_singlescale
set wr_vecnames
save v(xi) v(clk)
run
wrdata {data} v(xi) v(clk)
.endc
.end
"""


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lead", type=int, default=LEAD_CYCLES, help="cycles before the judged window")
    parser.add_argument("--window", type=int, default=WINDOW_CYCLES, help="judged cycles")
    parser.add_argument("--points", type=int, default=POINTS_PER_CYCLE, help="time steps a cycle")
    options = parser.parse_args(argv)
    if options.lead < 0 or options.window < 20 or options.points < 200:
        parser.error("lead must not be negative, window at least 20 cycles and points at least 200")
    return options


def main(argv=None):
    options = arguments(argv)
    folder, vdd, header, netlist, corner, temp = reg.run_setting()
    params, model_figures, runs = reg.model_start(folder, header, netlist, vdd, temp, corner, [xm.R1])
    state, initial = reg.settled_start(folder, header, netlist, vdd, xm.R1, params, runs,
                                       amplitude_share=AMPLITUDE_SHARE)
    print(f"{options.lead} cycles before a window of {options.window}")

    deck = clock_deck(header, netlist, vdd, folder / "clock.txt", state["motional"], initial,
                      options.lead, options.window, options.points)
    (folder / "clock.sp").write_text(deck)
    reg.ngspice(folder, "clock")
    figures = clock_post.main()

    # the model's frequency comes from its load at its own set point
    print(f"model_f_err_ppm = {model_figures['model_f_err_ppm']:.3f}")
    if "f_err_ppm" in figures:
        print(f"model_f_diff_ppm = {model_figures['model_f_err_ppm'] - figures['f_err_ppm']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (xm.MeasureError, reg.SimulationError, reg.fit.FitError, reg.model.ModelError, KeyError,
            ValueError) as error:
        sys.exit(f"clock: {error}")
