"""Writes the short wrdata records of tests/test_measure.py and tests/test_regulation.py.

good.txt is 20 points of a 26 MHz, 0.4 V sine about 0.9 V with a clock that is high in its
positive half. The other records are good.txt with one defect each, and short.txt holds three flat points.
"""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
NAMES = ["time", "v(xi)", "v(clk)"]


def header(names):
    return " " + "".join(f"{name:<16s}" for name in names) + "\n"


def row(values):
    return " " + "  ".join(f"{value:.8e}" for value in values) + " \n"


def good_rows():
    rows = []
    for k in range(20):
        time = k * 1e-10
        phase = math.sin(2 * math.pi * 26e6 * time)
        rows.append(row((time, 0.9 + 0.4 * phase, 1.8 if phase > 0 else 0.0)))
    return rows


def records():
    rows = good_rows()
    swapped = rows[:10] + [rows[11], rows[10]] + rows[12:]
    garbled = list(rows)
    garbled[7] = garbled[7].replace("9.45641962e-01", "9.0000#00e-01")
    nan = list(rows)
    nan[5] = nan[5].replace("9.32636245e-01", "nan")
    ragged = list(rows)
    ragged[9] = " 9.00000000e-10  9.00000000e-01 \n"
    flat = [f" {k}.00000000e-09  9.00000000e-01  0.00000000e+00 \n" for k in range(3)]
    return {
        "good.txt": header(NAMES) + "".join(rows),
        "backwards.txt": header(NAMES) + "".join(swapped),
        "garbled.txt": header(NAMES) + "".join(garbled),
        "nan.txt": header(NAMES) + "".join(nan),
        "nocolumn.txt": header(NAMES).replace("v(clk)    ", "v(xo)    ") + "".join(rows),
        "noheader.txt": "".join(rows),
        "ragged.txt": header(NAMES) + "".join(ragged),
        "short.txt": header(NAMES) + "".join(flat),
    }


if __name__ == "__main__":
    for name, text in records().items():
        (HERE / name).write_text(text)
