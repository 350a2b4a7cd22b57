"""Regulated amplitude of the whole macro on the crystal, on transistors.

The amplitude loop is preset near its operating point and left to settle with the loop closed,
and the last cycles of the run are judged: the envelope must be flat and the OTA balanced.
"""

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
R1 = 60.0

# start-up guesses, refined by the loop itself during the settling part of the run
AMPLITUDE_GUESS = 0.40
VCTRL_GUESS = 0.85

COLUMNS = ["time", "v(xi)", "v(xo)", "v(xdut.vdet)", "v(xdut.vref)", "v(xdut.vctrl)", "i(vdd)"]


def top_level():
    """The top-level subcircuit without its block includes, which the sign-off netlist replaces."""
    text = (ROOT / "xo26/xo26.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def deck(header, netlist, vdd, data):
    period = 1 / xm.load_freq()
    stop = (SETTLE_CYCLES + WINDOW_CYCLES) * period
    start = SETTLE_CYCLES * period
    motional = AMPLITUDE_GUESS * 2 * np.pi * xm.load_freq() * 14e-12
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
xcrystal xi xo crystal r1={R1} i0={motional:.4e}
xboard xi xo 0 board

.ic v(xdut.vctrl)={VCTRL_GUESS}
.tran {period / POINTS_PER_CYCLE:.4e} {stop:.6e} {start:.6e} {period / POINTS_PER_CYCLE:.4e}

.control
set wr_singlescale
set wr_vecnames
save {' '.join(COLUMNS[1:])}
run
wrdata {data} {' '.join(COLUMNS[1:])}
.endc
.end
"""


def analyse(path, vdd):
    """Figures of the judged window, a dict of name to value."""
    data = xm.read_wrdata(path, COLUMNS)
    time = data["time"]
    times, amplitudes = xm.envelope(time, data["v(xi)"])
    if len(amplitudes) < WINDOW_CYCLES // 2:
        raise xm.MeasureError(f"{path}: {len(amplitudes)} whole cycles, the window holds {WINDOW_CYCLES}")
    share = xm.envelope_rate(times, amplitudes) / xm.dead_rate(R1)
    span = time[-1] - time[0]
    balance = np.trapezoid(data["v(xdut.vdet)"] - data["v(xdut.vref)"], time) / span
    figures = {
        "xi_rate_share": share,
        "xi_amplitude_mv": 1e3 * amplitudes.mean(),
        "ota_balance_mv": 1e3 * balance,
        "vctrl_v": np.trapezoid(data["v(xdut.vctrl)"], time) / span,
        "idd_ma": -1e3 * np.trapezoid(data["i(vdd)"], time) / span,
        "vds_crest_mv": 1e3 * data["v(xo)"].min(),
        "xi_mean_v": np.trapezoid(data["v(xi)"], time) / span,
    }
    figures["flat"] = abs(share) <= FLAT_SHARE
    figures["balanced"] = abs(figures["ota_balance_mv"]) <= BALANCE_MV
    return figures


def report(figures):
    for name in ("xi_rate_share", "xi_amplitude_mv", "ota_balance_mv", "vctrl_v", "idd_ma", "vds_crest_mv", "xi_mean_v"):
        print(f"{name} = {figures[name]:.5g}")
    if figures["flat"] and figures["balanced"]:
        print(f"xi_peak_mv = {figures['xi_amplitude_mv']:.5g}")
    else:
        reasons = []
        if not figures["flat"]:
            reasons.append(f"envelope rate {figures['xi_rate_share']:+.3f} of R1/(2*L1), limit {FLAT_SHARE}")
        if not figures["balanced"]:
            reasons.append(f"OTA inputs {figures['ota_balance_mv']:+.2f} mV apart, limit {BALANCE_MV}")
        print("not regulated: " + "; ".join(reasons))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = folder / "regulation.txt"
    (folder / "regulation.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, path))
    done = subprocess.run(["ngspice", "-b", "regulation.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "regulation.log").write_text(done.stdout + done.stderr)
    failed = re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", done.stdout + done.stderr)
    if done.returncode != 0 or failed:
        sys.exit(f"regulation: ngspice failed, see {folder / 'regulation.log'}")
    report(analyse(path, vdd))


if __name__ == "__main__":
    try:
        main()
    except (xm.MeasureError, KeyError) as error:
        sys.exit(f"regulation: {error}")
