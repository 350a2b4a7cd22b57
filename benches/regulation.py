"""Regulated amplitude of xo26 on the crystal, on transistors, with the amplitude loop closed."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import xomeasure as xm

ROOT = Path(__file__).resolve().parent.parent
POINTS_PER_CYCLE = 200
SETTLE_CYCLES = 4000
WINDOW_CYCLES = 300
FLAT_SHARE = 0.05
BALANCE_MV = 1.0
R1 = xm.R1

# presets near the typical operating point; the loop settles the rest within SETTLE_CYCLES
AMPLITUDE_PRESET = 0.40
HOLD_PRESET = 0.76
MOTIONAL_PER_VOLT = 2.87e-3

HOLD_NODE = "v(xdut.xota.hold)"
COLUMNS = ["time", "v(xi)", "v(xo)", "v(xdut.ils)", "v(xdut.vdet)", "v(xdut.vref)",
           "v(xdut.vctrl)", HOLD_NODE, "i(vdd)"]


class SimulationError(Exception):
    pass


def top_level():
    text = (ROOT / "xo26/xo26.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def ngspice(folder, name):
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    failed = re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted",
                       done.stdout + done.stderr)
    if done.returncode != 0 or failed:
        raise SimulationError(f"ngspice failed, see {folder / name}.log")


def loop_deck(header, netlist, vdd, data, r1=R1, hold=HOLD_PRESET, settle=SETTLE_CYCLES, points=POINTS_PER_CYCLE):
    period = 1 / xm.load_freq()
    step = period / points
    start = settle * period
    stop = (settle + WINDOW_CYCLES) * period
    return f"""regulation: xo26 on the crystal with the amplitude loop closed
.include "{header}"
.include "{netlist}"
{top_level()}
.include "{ROOT / 'benches/crystal.spice'}"

vdd vdd 0 {vdd}
iref iref 0 10u
rref iref 0 10meg
vtm tmdrive 0 0
rtm tmdrive tm 1k
xdut vdd 0 xi xo iref tm clk xo26
cclk clk 0 200f
xcrystal xi xo crystal r1={r1} i0={MOTIONAL_PER_VOLT * AMPLITUDE_PRESET:.4e}
xboard xi xo 0 board

.ic v(xdut.vctrl)={hold} {HOLD_NODE}={hold}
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


def report(figures):
    for name in ("xi_rate_share", "xi_amplitude_mv", "ota_balance_mv", "vctrl_v", "hold_v", "idd_ma",
                 "vds_crest_mv", "xi_mean_v", "xo_mean_v", "ils_mean_v"):
        print(f"{name} = {figures[name]:.5g}")
    if figures["flat"] and figures["balanced"]:
        print(f"xi_peak_mv = {figures['xi_amplitude_mv']:.5g}")
        return
    reasons = []
    if not figures["flat"]:
        reasons.append(f"envelope rate {figures['xi_rate_share']:+.3f} of R1/(2*L1), limit {FLAT_SHARE}")
    if not figures["balanced"]:
        reasons.append(f"OTA inputs {figures['ota_balance_mv']:+.2f} mV apart, limit {BALANCE_MV}")
    print("not regulated: " + "; ".join(reasons))


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--r1", type=float, default=R1, help="motional resistance of the crystal, ohm")
    parser.add_argument("--hold", type=float, default=HOLD_PRESET, help="VCTRL and hold node preset, V")
    parser.add_argument("--settle", type=int, default=SETTLE_CYCLES, help="cycles before the judged window")
    parser.add_argument("--points", type=int, default=POINTS_PER_CYCLE, help="time steps a cycle")
    options = parser.parse_args(argv)
    if options.r1 <= 0 or options.settle < 0 or not 0 <= options.hold <= 2 or options.points < 50:
        parser.error("r1 must be positive, settle not negative, hold between 0 and 2 V and points at least 50")
    return options


def main(argv=None):
    options = arguments(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = folder / "regulation.txt"
    deck = loop_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, path,
                     options.r1, options.hold, options.settle, options.points)
    (folder / "regulation.sp").write_text(deck)
    ngspice(folder, "regulation")
    report(analyse(path, options.r1))


if __name__ == "__main__":
    try:
        main()
    except (xm.MeasureError, SimulationError, KeyError, ValueError) as error:
        sys.exit(f"regulation: {error}")
