#!/usr/bin/env python3
"""Charts of the committed gm/Id tables, for the datasheet."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(path):
    tables = {}
    current = None
    for line in Path(path).read_text().splitlines():
        if line.startswith("## "):
            device, length = line[3:].split()
            current = tables.setdefault((device, float(length.split("=")[1])), [])
        elif line and not line.startswith("#") and current is not None:
            current.append([float(value) for value in line.split("\t")])
    if not tables:
        raise SystemExit(f"plot: no tables in {path}")
    return tables


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="gmid/tables/tt.tsv")
    parser.add_argument("--out", default="doc/gmid.png")
    options = parser.parse_args()
    tables = read(options.tables)

    figure, axes = plt.subplots(2, 3, figsize=(10, 5.6), sharex="col")
    for row, device in enumerate(("nfet_01v8", "pfet_01v8")):
        for (name, length), rows in sorted(tables.items()):
            if name != device:
                continue
            # below the gm/Id peak the curves fold back on junction leakage
            peak = max(range(len(rows)), key=lambda index: rows[index][2])
            rows = rows[peak:]
            gm_id = [r[2] for r in rows]
            axes[row][0].semilogy(gm_id, [r[1] for r in rows], label=f"L = {length:g} um")
            axes[row][1].semilogy(gm_id, [r[3] for r in rows])
            axes[row][2].plot(gm_id, [r[4] for r in rows])
        axes[row][0].set_ylabel(f"{device}\nId/W (uA/um)")
        axes[row][1].set_ylabel("fT (GHz)")
        axes[row][2].set_ylabel("gm/gds")
        axes[row][2].set_yscale("log")
        axes[row][0].set_ylim(1e-4, 1e3)
        axes[row][1].set_ylim(1e-5, 1e2)
    for column in range(3):
        axes[1][column].set_xlabel("gm/Id (1/V)")
        for row in range(2):
            axes[row][column].grid(True, which="both", alpha=0.3)
            axes[row][column].set_xlim(3, 28)
    axes[0][0].legend(fontsize=7)
    figure.suptitle(f"gm/Id charts of the sky130A 1.8 V devices ({Path(options.tables).stem}, Vds = Vdd/2)", fontsize=10)
    figure.tight_layout()
    figure.savefig(options.out, dpi=72)
    print(f"plot: {options.out}")


if __name__ == "__main__":
    main()
