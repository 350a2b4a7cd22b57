"""Tests of benches/dead_crystal_post.py on records written here into a temporary folder."""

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

PERIOD = 1 / xm.load_freq()
STEPS = 8             # samples a cycle
CYCLES = 2100
SEED_V = 5e-3
RATE = 0.35 * xm.dead_rate(600)


def record(vdd=1.8, pulses=(), runts=(), start_high=False, fall_at=None):
    """A decaying ring on xi and a clk that is flat except where planted.

    pulses: cycles with a full clk pulse (0 to vdd and back). runts: cycles with a pulse to 85 %
    of vdd. start_high: clk rests at vdd from the start; fall_at: the cycle where it then drops.
    """
    t = np.arange(CYCLES * STEPS + 1) * PERIOD / STEPS
    cycle = t / PERIOD
    xi = 0.45 + SEED_V * np.exp(-RATE * t) * np.sin(2 * math.pi * (cycle - 1e-3))
    clk = np.full(len(t), vdd if start_high else 0.0)
    if start_high:
        clk[cycle >= fall_at] = 0.0
    k = np.floor(cycle).astype(int)
    in_pulse = (cycle - k) < 0.5
    clk[in_pulse & np.isin(k, pulses)] = vdd
    clk[in_pulse & np.isin(k, runts)] = 0.85 * vdd
    return t, xi, clk


def write_record(path, t, xi, clk):
    with open(path, "w") as f:
        f.write("time v(xi) v(clk)\n")
        np.savetxt(f, np.column_stack([t, xi, clk]), fmt="%.7g")


def run_post(tmp_path, cols=None, text=None, **env):
    if cols is not None:
        write_record(tmp_path / "dead_crystal.txt", *cols)
    if text is not None:
        (tmp_path / "dead_crystal.txt").write_text(text)
    full = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    full.update(SIGNOFF_DIR=str(tmp_path), **env)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "dead_crystal_post.py")], cwd=ROOT,
                          env=full, capture_output=True, text=True, timeout=60)


# known answers

def test_quiet_ring(tmp_path):
    run = run_post(tmp_path, record(), SIGNOFF_VDD="1.8")
    assert run.returncode == 0, run.stderr
    fig = figures(run.stdout)
    assert fig["clk_edges"] == 0
    assert fig["dead_cycles"] == CYCLES - 1
    assert fig["dead_xi_first_mv"] == pytest.approx(1e3 * SEED_V * math.exp(-RATE * 5.5 * PERIOD), rel=0.01)
    late = (CYCLES - 5.5) * PERIOD
    assert fig["dead_xi_last_mv"] == pytest.approx(1e3 * SEED_V * math.exp(-RATE * late), rel=0.01)


def test_pulses_and_runts(tmp_path):
    # each full pulse is two edges; a runt to 85 % is none
    fig = figures(run_post(tmp_path, record(pulses=(3, 900, 2000), runts=(10, 1500)), SIGNOFF_VDD="1.8").stdout)
    assert fig["clk_edges"] == 6
    fig = figures(run_post(tmp_path, record(pulses=tuple(range(100, 107))), SIGNOFF_VDD="1.8").stdout)
    assert fig["clk_edges"] == 14


def test_falls_from_high(tmp_path):
    # a clk resting high counts its fall, then the rise and fall of one pulse
    cols = record(start_high=True, fall_at=50.25, pulses=(400,))
    fig = figures(run_post(tmp_path, cols, SIGNOFF_VDD="1.8").stdout)
    assert fig["clk_edges"] == 3


@pytest.mark.parametrize("vdd, edges", [("1.62", 4), ("1.78", 4), ("1.98", 0)])
def test_vdd_sets_levels(tmp_path, vdd, edges):
    # pulses reach 1.62 V: above 90 % of 1.78 V, below 90 % of 1.98 V
    fig = figures(run_post(tmp_path, record(vdd=1.62, pulses=(20, 40)), SIGNOFF_VDD=vdd).stdout)
    assert fig["clk_edges"] == edges


# inputs that must fail

def test_no_file(tmp_path):
    run = run_post(tmp_path, SIGNOFF_VDD="1.8")
    assert run.returncode != 0 and "dead_crystal.txt" in run.stderr
    assert "clk_edges" not in run.stdout


@pytest.mark.parametrize("case", ["garbled.txt", "nocolumn.txt", "nan.txt", "good.txt"])
def test_bad_or_short_record(tmp_path, case):
    # good.txt is well formed but holds under one cycle
    run = run_post(tmp_path, text=(CASES / case).read_text(), SIGNOFF_VDD="1.8")
    assert run.returncode != 0 and "clk_edges" not in run.stdout


def test_cut_record(tmp_path):
    t, xi, clk = record()
    keep = len(t) // 2
    run = run_post(tmp_path, (t[:keep], xi[:keep], clk[:keep]), SIGNOFF_VDD="1.8")
    assert run.returncode != 0 and "clk_edges" not in run.stdout


@pytest.mark.parametrize("vdd", [None, "", "1.8V", "0"])
def test_bad_supply(tmp_path, vdd):
    env = {} if vdd is None else {"SIGNOFF_VDD": vdd}
    run = run_post(tmp_path, record(), **env)
    assert run.returncode != 0 and "clk_edges" not in run.stdout
