"""Clock bench: xo26 on the crystal at the settled state of its amplitude loop, buffered clock
frequency and duty (figures printed by clock_post)."""

import argparse
import sys

import clock_post
import regulation as reg
import xomeasure as xm

POINTS_PER_CYCLE = 1000  # keeps the trapezoidal frequency error near 3 ppm
LEAD_CYCLES = 30         # the buffer's bias and the detector's inner nodes settle from the preset
LEAD_UNKNOWN = 150

# From the state of another corner or netlist, XI starts 7 % below the table's level. Above the
# set point the OTA cuts the current through R_z at once, and the envelope then decays at the
# crystal's own rate for hundreds of cycles; below it the loop raises the current and the
# envelope grows slowly through the window.
MOTIONAL_SHARE_UNKNOWN = 0.93
WINDOW_CYCLES = 100      # judged cycles: f, duty and the envelope's rate for the sustain rule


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
    parser.add_argument("--lead", type=int, help="cycles before the judged window (default: by preset)")
    parser.add_argument("--window", type=int, default=WINDOW_CYCLES, help="judged cycles")
    parser.add_argument("--points", type=int, default=POINTS_PER_CYCLE, help="time steps a cycle")
    options = parser.parse_args(argv)
    if (options.lead is not None and options.lead < 0) or options.window < 20 or options.points < 200:
        parser.error("lead must not be negative, window at least 20 cycles and points at least 200")
    return options


def main(argv=None):
    options = arguments(argv)
    folder, vdd, header, netlist, corner, temp = reg.run_setting()
    state, initial = reg.settled_start(folder, header, netlist, vdd, xm.R1, corner, temp)
    lead = options.lead if options.lead is not None else LEAD_CYCLES if state["exact"] else LEAD_UNKNOWN
    motional = state["motional"] * (1 if state["exact"] else MOTIONAL_SHARE_UNKNOWN)
    print(f"motional current {1e3 * motional:.3f} mA, {lead} cycles before a window of {options.window}")

    deck = clock_deck(header, netlist, vdd, folder / "clock.txt", motional, initial,
                      lead, options.window, options.points)
    (folder / "clock.sp").write_text(deck)
    reg.ngspice(folder, "clock")
    clock_post.main()


if __name__ == "__main__":
    try:
        main()
    except (xm.MeasureError, reg.SimulationError, KeyError, ValueError) as error:
        sys.exit(f"clock: {error}")
