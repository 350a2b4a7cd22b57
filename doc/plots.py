"""Datasheet curves from a sign-off run and the start-up runs, written as small PNGs in doc/."""

import argparse
import csv
import json
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]

# regulated XI peak at the five crossings, extracted blocks, from the crossing runs on commit
# d42a6b0 recorded in the design review (Crossings)
CROSSINGS = {
    "ff 1.62 V 85 °C": 425.0,
    "ss 1.62 V −40 °C low RC": 449.4,
    "ff 1.98 V −40 °C high RC": 421.9,
    "ss 1.62 V 85 °C low RC": 447.9,
    "ff 1.62 V 85 °C high RC": 413.4,
}


def figure(width=5.0, height=3.2):
    fig, axis = plt.subplots(figsize=(width, height), dpi=110)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def printed(path):
    """name = number lines of a run log."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def values(spec):
    table = {}
    with open(spec / "values.csv") as handle:
        for row in csv.DictReader(handle):
            table[(row["row"], row["where"])] = float(row["value"])
    return table


def rn_curves(spec, out):
    fig, axis = figure()
    for corner in ["slow_hot", "tt", "fast_cold"]:
        params = json.loads((spec / "regulation" / corner / "fit" / "params.json").read_text())
        current = 1e6 * np.array(params["core"]["current_a"])
        axis.plot(current, params["core"]["rn_ohm"], marker="o", markersize=3, label=corner)
    axis.axhline(300, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("core current (µA)")
    axis.set_ylabel("Rn, small signal (Ω)")
    axis.legend()
    save(fig, out / "rn_current.png")


def startup_curves(spec, runs, out):
    fig, axis = figure(5.6, 3.4)
    for corner, colour in (("tt", "C0"), ("slow_hot", "C1")):
        transistor = runs / f"startup_{corner}" / "spec" / "startup_tran" / corner / "envelope.csv"
        data = np.loadtxt(transistor, delimiter=",", skiprows=1)
        axis.semilogy(1e3 * data[:, 0], 1e3 * data[:, 1], color=colour, label=f"transistors, {corner}")
        seed = data[0, 1]

        # the model starts from the thermal level; shift it to reach the transistor run's seed at 0
        model = np.genfromtxt(spec / "regulation" / corner / "model" / "startup_60.csv", delimiter=",", names=True)
        shift = np.interp(seed, model["amplitude_v"], model["time_s"])
        axis.semilogy(1e3 * (model["time_s"] - shift), 1e3 * model["amplitude_v"], color=colour, linestyle="--",
                      label=f"model, {corner}")
    axis.set_xlim(0, 0.75)
    axis.set_ylim(1, 1e3)
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("XI peak (mV)")
    axis.legend(fontsize=7)
    save(fig, out / "startup_envelope.png")


def amplitude_bars(spec, out):
    table = values(spec)
    names = CORNERS + list(CROSSINGS)
    amplitude = [table[("amplitude", corner)] for corner in CORNERS] + list(CROSSINGS.values())
    fig, axis = figure(5.6, 3.4)
    axis.bar(range(len(names)), amplitude, color=["C0"] * len(CORNERS) + ["C2"] * len(CROSSINGS))
    axis.axhline(300, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(600, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xticks(range(len(names)), names, rotation=35, ha="right", fontsize=7)
    axis.set_ylabel("regulated XI peak (mV)")
    axis.set_ylim(0, 650)
    save(fig, out / "amplitude_corners.png")


def noise_bars(spec, out):
    xi, buffer, total = [], [], []
    for corner in CORNERS:
        found = printed(spec / "noise" / corner / "run.log")
        xi.append(found["xi_floor_dbc"])
        buffer.append(found["buffer_floor_dbc"])
        total.append(found["pn_floor_dbc"])
    fig, axis = figure()
    place = np.arange(len(CORNERS))
    for series, label, marker in ((xi, "XI", "o"), (buffer, "buffer input", "s"), (total, "sum", "D")):
        axis.plot(place, series, marker=marker, linestyle="none", label=label)
    axis.axhline(-150, color="grey", linestyle="--", linewidth=0.8)
    axis.set_ylim(-175, -145)
    axis.set_xticks(place, CORNERS)
    axis.set_ylabel("floor at 1 MHz, estimate (dBc/Hz)")
    axis.legend(fontsize=7)
    save(fig, out / "noise_floor.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=Path("build/signoff/xo26/spec"), help="spec folder of a run")
    parser.add_argument("--runs", type=Path, default=Path("build/run"), help="folder of make startup")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args()
    rn_curves(options.spec, options.out)
    startup_curves(options.spec, options.runs, options.out)
    amplitude_bars(options.spec, options.out)
    noise_bars(options.spec, options.out)


if __name__ == "__main__":
    main()
