"""Regulated amplitude of xo26 on the crystal, on transistors, with the amplitude loop closed."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import xomeasure as xm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import model  # noqa: E402

POINTS_PER_CYCLE = 50  # the loop holds the amplitude: 100 points a cycle read it at most 0.11 % higher
SETTLE_CYCLES = 600
WINDOW_CYCLES = 300
FLAT_SHARE = 0.05
BALANCE_MV = 1.0
R1 = xm.R1
SELFTEST_REF_HZ = 8e6
SELFTEST_WINDOW = 64
SELFTEST_CYCLES = 560
SELFTEST_POINTS = 50

HOLD_NODE = "v(xdut.xota.hold)"
DETECTOR_HOLD = "v(xdut.xdetector.sd)"
COLUMNS = ["time", "v(xi)", "v(xo)", "v(xdut.ils)", "v(xdut.vdet)", "v(xdut.vref)",
           "v(xdut.vctrl)", HOLD_NODE, "i(vdd)"]


class SimulationError(Exception):
    pass


def top_level():
    text = (ROOT / "xo26/xo26.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def start(folder, name):
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(run, folder, name):
    code = run.wait()
    failed = re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted",
                       (folder / f"{name}.log").read_text())
    if code != 0 or failed:
        raise SimulationError(f"ngspice failed, see {folder / name}.log")


def ngspice(folder, name):
    finish(start(folder, name), folder, name)


def preset(state, hold=None, settle=None):
    """Initial state and settling cycles of a run from the model's settled state; arguments override it."""
    return {"hold": state["vctrl_v"] if hold is None else hold, "motional": state["motional_a"],
            "means": {"v(xi)": state["xi_mean_v"], "v(xdut.ils)": state["ils_mean_v"], "v(xo)": state["xo_mean_v"]},
            "settle": SETTLE_CYCLES if settle is None else settle, "amplitude": state["amplitude_v"]}


def circuit(header, netlist, vdd, r1, motional):
    return f"""regulation: xo26 on the crystal with the amplitude loop closed
.include "{header}"
.include "{netlist}"
{top_level()}
.include "{ROOT / 'benches/crystal.spice'}"

* klu matrix solver, 8 % to 25 % faster than the default on the whole macro
.options num_threads=1 klu

vdd vdd 0 {vdd}
iref iref 0 10u
rref iref 0 10meg
vtm tmdrive 0 0
rtm tmdrive tm 1k
xdut vdd 0 xi xo iref tm clk xo26
cclk clk 0 200f
xcrystal xi xo crystal r1={r1} i0={motional:.5e}
xboard xi xo 0 board
"""


def rest_deck(header, netlist, vdd, r1):
    return circuit(header, netlist, vdd, r1, 0) + f"""
.control
op
print v(xdut.vdet) v(xdut.vref) {DETECTOR_HOLD}
.endc
.end
"""


def detector_preset(log):
    """Detector output at balance, its hold node one set-point drop above, from the rest point."""
    values = {}
    for name in ("v(xdut.vdet)", "v(xdut.vref)", DETECTOR_HOLD):
        found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
        if not found:
            raise SimulationError(f"the rest point lacks {name}")
        values[name] = float(found.group(1))
    drop = values[DETECTOR_HOLD] - values["v(xdut.vdet)"]
    return {"v(xdut.vdet)": values["v(xdut.vref)"], DETECTOR_HOLD: values["v(xdut.vref)"] + drop}


def selftest_band():
    """Count band of the self-test at the bench's ref_clk, 1664 +- 0.5 % scaled to its window."""
    target = SELFTEST_WINDOW * 26e6 / SELFTEST_REF_HZ
    return math.ceil(0.995 * target), math.floor(1.005 * target)


def compile_selftest(folder):
    low, high = selftest_band()
    (folder / "selftest_bench.sv").write_text(f"""`timescale 1ns/1ps
module selftest_bench (input logic clk_xo, input logic ref_clk, input logic rst_n, output logic clk_good);
    xo26_selftest #(.COUNT_LOW(11'd{low}), .COUNT_HIGH(11'd{high})) dut (.clk_xo, .ref_clk, .rst_n, .clk_good);
endmodule
""")
    done = subprocess.run(["iverilog", "-g2012", "-s", "selftest_bench", "-o", "selftest.vvp", "selftest_bench.sv",
                           str(ROOT / "logic/xo26_selftest.sv")], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed: {done.stderr.strip()}")


def selftest_deck(vdd):
    half = 0.5 / SELFTEST_REF_HZ
    return f"""
* self-test on CLK, ref_clk at {SELFTEST_REF_HZ / 1e6:g} MHz so that two windows fit in the run
* one threshold in each bridge: a band between in_low and in_high gives the logic an unknown
* state, which it counts as a second edge
vref refclk 0 pulse(0 {vdd} 100n 1n 1n {half - 1e-9:.4e} {2 * half:.4e})
vrst rstn 0 pwl(0 0 1u 0 1.001u {vdd})
aselftest_in [clk refclk rstn] [d_clk d_ref d_rst] selftest_in
.model selftest_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}
aselftest [d_clk d_ref d_rst] [d_good] selftest
.model selftest d_cosim simulation="ivlng" sim_args=["selftest.vvp"]
aselftest_out [d_good] [clk_good] selftest_out
.model selftest_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
rgood clk_good 0 1meg
"""


def loop_deck(header, netlist, vdd, data, r1, settle, points, motional, initial):
    period = 1 / xm.load_freq()
    step = period / points
    start = settle * period
    stop = (settle + WINDOW_CYCLES) * period
    conditions = " ".join(f"{node}={value:.5g}" for node, value in initial.items())
    return circuit(header, netlist, vdd, r1, motional) + f"""
.ic {conditions}
.tran {step:.4e} {stop:.6e} {start:.6e} {step:.4e}

.control
set wr_singlescale
set wr_vecnames
save {' '.join(COLUMNS[1:])}
run
wrdata {data} {' '.join(COLUMNS[1:])}
.endc
.end
"""


def cosim_deck(header, netlist, vdd, data, r1, motional, initial):
    """The loop from the same state with the self-test on CLK, in a run of its own.

    Every digital event is a breakpoint, after which ngspice takes a backward-Euler step that
    damps the crystal, so the judged loop runs without the logic. XSPICE devices also lower
    trtol to 1, which takes about twice the steps, so xtrtol keeps the default of the judged loop.
    """
    period = 1 / xm.load_freq()
    step = period / SELFTEST_POINTS
    conditions = " ".join(f"{node}={value:.5g}" for node, value in initial.items())
    return circuit(header, netlist, vdd, r1, motional) + selftest_deck(vdd) + f"""
.ic {conditions}
.tran {step:.4e} {SELFTEST_CYCLES * period:.6e} 0 {step:.4e}

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(clk_good)
run
wrdata {data} v(clk_good)
.endc
.end
"""


def clk_good_at_end(path, vdd):
    data = xm.read_wrdata(path, ["time", "v(clk_good)"])
    return 1 if data["v(clk_good)"][-1] > vdd / 2 else 0


def analyse(path, r1=R1):
    """Figures of the judged window, a dict of name to value."""
    data = xm.read_wrdata(path, COLUMNS)
    time = data["time"]
    times, amplitudes = xm.envelope(time, data["v(xi)"])
    if len(amplitudes) < WINDOW_CYCLES // 2:
        raise xm.MeasureError(f"{path}: {len(amplitudes)} whole cycles, the window holds {WINDOW_CYCLES}")
    span = time[-1] - time[0]

    def mean(name):
        return np.trapezoid(data[name], time) / span

    share = xm.envelope_rate(times, amplitudes) / xm.dead_rate(r1)
    figures = {
        "xi_rate_share": share,
        "xi_amplitude_mv": 1e3 * amplitudes.mean(),
        "ota_balance_mv": 1e3 * (mean("v(xdut.vdet)") - mean("v(xdut.vref)")),
        "vctrl_v": mean("v(xdut.vctrl)"),
        "hold_v": mean(HOLD_NODE),
        "idd_ma": -1e3 * mean("i(vdd)"),
        "vds_crest_mv": 1e3 * data["v(xo)"].min(),
        "xi_mean_v": mean("v(xi)"),
        "xo_mean_v": mean("v(xo)"),
        "ils_mean_v": mean("v(xdut.ils)"),
    }
    figures["flat"] = abs(share) <= FLAT_SHARE
    figures["balanced"] = abs(figures["ota_balance_mv"]) <= BALANCE_MV
    return figures


def report(figures, suffix=""):
    for name in ("xi_rate_share", "xi_amplitude_mv", "ota_balance_mv", "vctrl_v", "hold_v", "idd_ma",
                 "vds_crest_mv", "xi_mean_v", "xo_mean_v", "ils_mean_v"):
        print(f"{name}{suffix} = {figures[name]:.5g}")
    if figures["flat"] and figures["balanced"]:
        print(f"xi_peak_mv{suffix} = {figures['xi_amplitude_mv']:.5g}")
        return
    reasons = []
    if not figures["flat"]:
        reasons.append(f"envelope rate {figures['xi_rate_share']:+.3f} of R1/(2*L1), limit {FLAT_SHARE}")
    if not figures["balanced"]:
        reasons.append(f"OTA inputs {figures['ota_balance_mv']:+.2f} mV apart, limit {BALANCE_MV}")
    crystal = f" ({suffix[1:]} ohm)" if suffix else ""
    print(f"not regulated{crystal}: " + "; ".join(reasons))


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--r1", type=float, nargs="+", default=[R1],
                        help="motional resistance of each crystal whose loop is judged, ohm; figures of all but "
                             "the first carry the suffix _R1")
    parser.add_argument("--hold", type=float, help="VCTRL and hold node preset, V (default: the model's)")
    parser.add_argument("--settle", type=int, help=f"cycles before the judged window (default: {SETTLE_CYCLES})")
    parser.add_argument("--points", type=int, default=POINTS_PER_CYCLE, help="time steps a cycle")
    parser.add_argument("--model", action="store_true", help="print the model's figures beside the transistors'")
    parser.add_argument("--margin", action="store_true", help="run the model's margin screen as well")
    parser.add_argument("--selftest", action="store_true", help="co-simulate the self-test logic on CLK")
    options = parser.parse_args(argv)
    if options.margin and not options.model:
        parser.error("--margin needs --model")
    if len(set(options.r1)) < len(options.r1):
        parser.error("each crystal is judged once")
    if (min(options.r1) <= 0 or (options.settle is not None and options.settle < 0)
            or (options.hold is not None and not 0 <= options.hold <= 2) or options.points < 50):
        parser.error("r1 must be positive, settle not negative, hold between 0 and 2 V and points at least 50")
    return options


def run_setting():
    """Run folder, supply, netlists, corner and temperature that signoff hands a command."""
    temp = float(os.environ["SIGNOFF_TEMP"]) if os.environ.get("SIGNOFF_TEMP") else None
    return (Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], os.environ.get("SIGNOFF_CORNER", ""), temp)


def model_start(folder, header, netlist, vdd, temp, corner, crystals, margin=False):
    """Parameters fitted at this corner and netlist, the model's figures and its loop runs by crystal."""
    params = fit.fit(folder / "fit", header, netlist, vdd, temp, corner)
    out, runs = model.run(params, folder / "model", crystals, margin=margin)
    return params, out, runs


def rest_point(folder, header, netlist, vdd):
    """The detector's preset at balance, from the operating point without oscillation.

    C1 blocks the motional arm at dc, so one rest run serves every crystal.
    """
    (folder / "rest.sp").write_text(rest_deck(header, netlist, vdd, R1))
    ngspice(folder, "rest")
    return detector_preset((folder / "rest.log").read_text())


def settled_start(folder, header, netlist, vdd, r1, params, runs, hold=None, settle=None, amplitude_share=1.0,
                  detector=None):
    """The preset state and the initial conditions of a run, with the detector balanced from a rest run."""
    state = preset(model.settled_state(params, runs[r1], amplitude_share), hold, settle)
    if detector is None:
        detector = rest_point(folder, header, netlist, vdd)
    initial = {"v(xdut.vctrl)": state["hold"], HOLD_NODE: state["hold"], **state["means"], **detector}
    print(f"preset from the model: XI {1e3 * state['amplitude']:.1f} mV, hold node {state['hold']:.4f} V, "
          f"motional current {1e3 * state['motional']:.4f} mA, XI, ILS and XO means "
          + ", ".join(f"{value:.4f}" for value in state["means"].values()) + " V")
    return state, initial


def suffix(r1, first):
    """Figure suffix of a crystal's loop: none for the first, _15 for 15 ohm."""
    return "" if r1 == first else f"_{r1:g}"


def model_suffix(r1):
    """The model names its 60 ohm figures bare and the others by their resistance."""
    return "" if r1 == 60.0 else f"_{r1:g}"


def main(argv=None):
    options = arguments(argv)
    folder, vdd, header, netlist, corner, temp = run_setting()
    first = options.r1[0]
    crystals = sorted(set(model.CRYSTALS) | set(options.r1)) if options.model else sorted(options.r1)
    params, model_figures, model_runs = model_start(folder, header, netlist, vdd, temp, corner, crystals,
                                                    options.margin)

    # one loop a crystal from the model's settled state, and the self-test beside the first
    detector = rest_point(folder, header, netlist, vdd)
    decks = {}
    for r1 in options.r1:
        tag = suffix(r1, first)
        state, initial = settled_start(folder, header, netlist, vdd, r1, params, model_runs, options.hold,
                                       options.settle, detector=detector)
        print(f"{r1:g} ohm: {state['settle']} cycles to settle")
        decks[f"regulation{tag}"] = loop_deck(header, netlist, vdd, folder / f"regulation{tag}.txt", r1,
                                              state["settle"], options.points, state["motional"], initial)
        if options.selftest and r1 == first:
            compile_selftest(folder)
            decks["selftest"] = cosim_deck(header, netlist, vdd, folder / "selftest.txt", r1, state["motional"],
                                           initial)
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
    runs = {name: start(folder, name) for name in decks}
    for name, run in runs.items():
        finish(run, folder, name)

    for r1 in options.r1:
        tag = suffix(r1, first)
        figures = analyse(folder / f"regulation{tag}.txt", r1)
        report(figures, tag)
        key = f"model_xi_peak_mv{model_suffix(r1)}"
        if options.model and figures["flat"] and figures["balanced"] and key in model_figures:
            error = 100 * abs(model_figures[key] / figures["xi_amplitude_mv"] - 1)
            print(f"model_err_pct{tag} = {error:.4g}")
    if options.selftest:
        print(f"selftest_clk_good = {clk_good_at_end(folder / 'selftest.txt', vdd)}")
    if options.model:
        model.report(model_figures)


if __name__ == "__main__":
    try:
        main()
    except (xm.MeasureError, SimulationError, fit.FitError, model.ModelError, KeyError, ValueError) as error:
        sys.exit(f"regulation: {error}")
