"""Tests of the missing-pulse count in benches/xomeasure.py and benches/clock_tm_post.py.

The clock_tm_*.txt records in tests/cases/ are written by this file:
python3 tests/test_clock_tm.py writes them again, and test_cases_current
checks that the committed copies match.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import xomeasure as xm  # noqa: E402
from printed import figures  # noqa: E402

FREQ = xm.load_freq()
PERIOD = 1 / FREQ
STEPS = 12            # samples a cycle
CYCLES = 301
START = 1e-3          # xi crossing just after a sample, in cycles
WANDER = 0.04         # slow wander of the clk delay, in cycles
MISSING = (40, 150, 151)
WEAK = (10, 100, 200)
SHALLOW = (250, 260)
DOUBLE = (77,)


def record(vdd=1.8, amplitude=0.22, share=0.5, polarity=-1, delay=0.2, missing=(), weak=(),
           shallow=(), double=(), cycles=CYCLES):
    """Columns of a test-mode record: xi a growing sine, clk a square with planted faults.

    Cycle k of xi runs from its k-th rising crossing. With polarity -1 clk is high in the
    negative half of xi (as the buffer's three inversions give), with +1 in the positive half,
    delay cycles late with a slow wander of WANDER cycles either way.
    missing: clk stays low where the pulse of cycle k belongs. weak: that pulse reaches 85 %
    of vdd. shallow: the low before that pulse only reaches 15 % of vdd. double: an extra
    full pulse in the low part of cycle k.
    """
    t = np.arange(cycles * STEPS + 1) * PERIOD / STEPS
    cycle_time = t / PERIOD - START
    rate = share * xm.dead_rate()
    xi = 0.45 + amplitude * np.exp(rate * t) * np.sin(2 * math.pi * cycle_time)
    late = cycle_time - delay - WANDER * np.sin(2 * math.pi * cycle_time / 37)
    k = np.floor(late).astype(int)
    phase = late - k
    high_half = phase < 0.5 if polarity > 0 else phase >= 0.5
    clk = np.where(high_half, vdd, 0.0)
    clk[high_half & np.isin(k, missing)] = 0.0
    clk[high_half & np.isin(k, weak)] = 0.85 * vdd
    clk[~high_half & np.isin(k, shallow)] = 0.15 * vdd
    low_middle = ~high_half & ((phase - (0.7 if polarity > 0 else 0.2)) % 1.0 < 0.1)
    clk[low_middle & np.isin(k, double)] = vdd
    return {"time": t, "v(xi)": xi, "v(clk)": clk}


def write_record(path, cols):
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    with open(path, "w") as f:
        f.write(" ".join(f"{n:<12s}" for n in names) + "\n")
        np.savetxt(f, data, fmt="%.6g", delimiter=" ")


def case_records():
    return {
        "clock_tm_three.txt": record(missing=MISSING),
        "clock_tm_inverted.txt": record(polarity=1, delay=0.0, share=-0.3, amplitude=0.1,
                                        missing=MISSING),
        "clock_tm_weak.txt": record(weak=WEAK),
        "clock_tm_shallow.txt": record(shallow=SHALLOW),
        "clock_tm_double.txt": record(double=DOUBLE),
        "clock_tm_clean.txt": record(vdd=1.62),
        "clock_tm_short.txt": record(cycles=60),
    }


def write_cases(folder):
    for name, cols in case_records().items():
        write_record(folder / name, cols)


def run_post(tmp_path, case=None, text=None, **env):
    if case is not None:
        (tmp_path / "clock_tm.txt").write_text((CASES / case).read_text())
    if text is not None:
        (tmp_path / "clock_tm.txt").write_text(text)
    full = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    full.update(SIGNOFF_DIR=str(tmp_path), **env)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "clock_tm_post.py")], cwd=ROOT,
                          env=full, capture_output=True, text=True, timeout=60)


def test_cases_current(tmp_path):
    write_cases(tmp_path)
    for name in case_records():
        made, kept = (tmp_path / name).read_text(), (CASES / name).read_text()
        assert made.splitlines()[0] == kept.splitlines()[0], name
        assert np.loadtxt(tmp_path / name, skiprows=1) == pytest.approx(
            np.loadtxt(CASES / name, skiprows=1), rel=1e-5, abs=1e-9), name


# schmitt rises

def test_full_swing_rises():
    t = np.arange(12.0)
    x = np.array([0, 2, 2, 0.5, 2, 0, 0, 2, 1, 2, 0, 2])
    # a rise from 0.5 (not below low) and one from 1 are not pulses
    assert xm.full_swing_rises(t, x, 0.2, 1.8) == pytest.approx([0.9, 6.9, 10.9])
    assert xm.full_swing_rises(t, 2 - x, 0.2, 1.8) == pytest.approx([4.9, 9.9])
    assert len(xm.full_swing_rises(t, 0.85 * x, 0.2, 1.8)) == 0


def test_missing_pulses_direct():
    d = record(missing=MISSING)
    assert xm.missing_pulses(d["time"], d["v(xi)"], d["v(clk)"], 0.18, 1.62) == (3, 299)
    missing, cycles = xm.missing_pulses(d["time"], d["v(xi)"], d["v(clk)"], 0.18, 1.9)
    assert missing == cycles >= 299
    with pytest.raises(xm.MeasureError):
        xm.missing_pulses(d["time"][:20], d["v(xi)"][:20], d["v(clk)"][:20], 0.18, 1.62)


# post script on the cases

@pytest.mark.parametrize("case, missing", [
    ("clock_tm_three.txt", 3),
    ("clock_tm_inverted.txt", 3),
    ("clock_tm_weak.txt", 3),
    ("clock_tm_shallow.txt", 2),
    ("clock_tm_double.txt", 1),
])
def test_known_count(tmp_path, case, missing):
    run = run_post(tmp_path, case, SIGNOFF_VDD="1.8")
    assert run.returncode == 0, run.stderr
    fig = figures(run.stdout)
    assert fig["tm_missing_pulses"] == missing
    assert fig["tm_cycles"] == 299


def test_swapped_columns(tmp_path):
    lines = (CASES / "clock_tm_three.txt").read_text().splitlines(keepends=True)
    names = lines[0].split()
    lines[0] = " ".join(names[:1] + names[:0:-1]) + "\n"
    assert lines[0].split() == ["time", "v(clk)", "v(xi)"]
    run = run_post(tmp_path, text="".join(lines), SIGNOFF_VDD="1.8")
    assert run.returncode == 0, run.stderr
    fig = figures(run.stdout)
    # the three gaps in the square leave 297 whole cycles
    assert fig["tm_missing_pulses"] == fig["tm_cycles"] == 297


def test_amplitude_and_rate(tmp_path):
    fig = figures(run_post(tmp_path, "clock_tm_three.txt", SIGNOFF_VDD="1.8").stdout)
    middle = CYCLES / 2 * PERIOD
    assert fig["tm_xi_rate_share"] == pytest.approx(0.5, abs=0.02)
    assert fig["tm_xi_peak_mv"] == pytest.approx(220 * math.exp(0.5 * xm.dead_rate() * middle), rel=2e-3)
    fig = figures(run_post(tmp_path, "clock_tm_inverted.txt", SIGNOFF_VDD="1.8").stdout)
    assert fig["tm_xi_rate_share"] == pytest.approx(-0.3, abs=0.02)
    assert fig["tm_xi_peak_mv"] == pytest.approx(100 * math.exp(-0.3 * xm.dead_rate() * middle), rel=2e-3)


@pytest.mark.parametrize("vdd, share", [("1.62", 1.0), ("1.78", 0.91), ("1.906", 0.85)])
def test_vdd_sets_levels(tmp_path, vdd, share):
    # clk swings 0 to 1.62 V, which is this share of vdd
    fig = figures(run_post(tmp_path, "clock_tm_clean.txt", SIGNOFF_VDD=vdd).stdout)
    assert 1.62 / float(vdd) == pytest.approx(share, abs=0.005)
    assert fig["tm_missing_pulses"] == (0 if share > 0.9 else fig["tm_cycles"])


# inputs that must fail

def test_no_file(tmp_path):
    run = run_post(tmp_path, SIGNOFF_VDD="1.8")
    assert run.returncode != 0 and "clock_tm.txt" in run.stderr
    assert "tm_missing_pulses" not in run.stdout


def test_garbled_file(tmp_path):
    lines = (CASES / "clock_tm_three.txt").read_text().splitlines()
    lines[500] = lines[500].rsplit(" ", 1)[0] + " 1.8x"
    run = run_post(tmp_path, text="\n".join(lines) + "\n", SIGNOFF_VDD="1.8")
    assert run.returncode != 0 and "tm_missing_pulses" not in run.stdout
    run = run_post(tmp_path, text=lines[0].replace("v(clk)", "v(out)") + "\n" + "\n".join(lines[1:]),
                   SIGNOFF_VDD="1.8")
    assert run.returncode != 0 and "v(clk)" in run.stderr


def test_short_record(tmp_path):
    run = run_post(tmp_path, "clock_tm_short.txt", SIGNOFF_VDD="1.8")
    assert run.returncode != 0 and "tm_missing_pulses" not in run.stdout


@pytest.mark.parametrize("vdd", [None, "", "1.8V", "0"])
def test_bad_vdd(tmp_path, vdd):
    env = {} if vdd is None else {"SIGNOFF_VDD": vdd}
    run = run_post(tmp_path, "clock_tm_three.txt", **env)
    assert run.returncode != 0 and "SIGNOFF_VDD" in run.stderr


if __name__ == "__main__":
    write_cases(CASES)
