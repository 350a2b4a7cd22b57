"""Tests of benches/startup_15_post.py on records with known answers."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import startup_15_post as post  # noqa: E402
import xomeasure as xm  # noqa: E402

PERIOD = 1 / 26e6
POINTS = 40


def grid(cycles):
    return np.arange(cycles * POINTS + 1) * PERIOD / POINTS


def steps(time, levels):
    """Piecewise-constant signal, levels a list of (from_cycle, value)."""
    signal = np.empty_like(time)
    cycle = np.floor(time / PERIOD + 1e-9)
    for start, value in levels:
        signal[cycle >= start] = value
    return signal


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches/startup_15_post.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


# least core current after start-up

@pytest.mark.parametrize("first, second", [(20e-6, 32e-6), (32e-6, 20e-6)])
def test_least_mean_both_orders(first, second):
    time = grid(100)
    current = steps(time, [(0, 300e-6), (5, 8e-6), (10, 300e-6), (30, first), (40, 55e-6), (60, second), (70, 55e-6)])
    value, start = post.least_mean(time, current, PERIOD, 10 * PERIOD)
    assert value == pytest.approx(20e-6, rel=1e-6)
    assert start == pytest.approx((30 if first < second else 60) * PERIOD, rel=1e-6)


def test_least_mean_ignores_the_growth():
    time = grid(50)
    current = steps(time, [(0, 300e-6), (3, 5e-6), (6, 300e-6), (20, 40e-6)])
    assert post.least_mean(time, current, PERIOD, 10 * PERIOD)[0] == pytest.approx(40e-6, rel=1e-6)
    assert post.least_mean(time, current, PERIOD, 0.0)[0] == pytest.approx(5e-6, rel=1e-6)


def test_least_mean_after_the_record_fails():
    time = grid(20)
    with pytest.raises(xm.MeasureError):
        post.least_mean(time, np.ones_like(time), PERIOD, 30 * PERIOD)


# settling of the envelope

def test_settling_known_answer():
    starts = np.arange(300) * PERIOD
    amps = steps(starts, [(0, 0.50), (40, 0.46), (90, 0.452), (100, 0.45)])
    settle, final = post.settling(starts, amps, PERIOD, 0.02, 100)
    assert final == pytest.approx(0.45, abs=1e-9)
    assert settle == pytest.approx(90 * PERIOD, rel=1e-9)


def test_settling_still_moving_fails():
    starts = np.arange(300) * PERIOD
    amps = 0.45 + 0.1 * np.exp(-starts / (150 * PERIOD))
    with pytest.raises(xm.MeasureError):
        post.settling(starts, amps, PERIOD, 0.02, 100)


def test_first_reach():
    starts = np.arange(10) * PERIOD
    amps = np.array([0.01, 0.1, 0.3, 0.39, 0.41, 0.5, 0.45, 0.39, 0.45, 0.45])
    assert post.first_reach(starts, amps, 0.4) == pytest.approx(4 * PERIOD)
    with pytest.raises(xm.MeasureError):
        post.first_reach(starts, amps * 0.5, 0.4)


# the whole record

def synthetic(cycles=400):
    """Growth from 2 mV with a 10-cycle time constant, overshoot to 0.50 V, settling at 0.45 V."""
    time = grid(cycles)
    cycle = time / PERIOD
    envelope = np.where(cycle < 55, 2e-3 * np.exp(cycle / 10), 0.0)
    peak_cycle = 10 * np.log(0.5 / 2e-3)
    envelope = np.where(cycle >= peak_cycle, 0.45 + 0.05 * np.exp(-(cycle - peak_cycle) / 15), envelope)
    envelope = np.minimum(envelope, 0.5)
    mean_xi = np.where(cycle >= peak_cycle - 2, 0.23, 0.30)
    phase = 2 * np.pi * cycle
    xi = mean_xi + envelope * np.sin(phase)
    xo = 0.66 - 1.1 * envelope * np.sin(phase)
    current = steps(time, [(0, 300e-6), (int(peak_cycle) + 3, 26e-6), (int(peak_cycle) + 10, 55e-6)])
    return {"time": time, "v(xi)": xi, "v(xo)": xo, "v(xdut.vctrl)": 0.8 + 0 * time,
            "v(xdut.xota.hold)": 0.8 + 0 * time, "i(v.xdut.vcore)": current}


def test_figures_known_answer(monkeypatch):
    monkeypatch.setattr(post, "SETTLED_CYCLES", 100)
    result = post.figures(synthetic(), PERIOD)
    assert result["core_min_ua"] == pytest.approx(26.0, rel=1e-4)
    assert result["xi_min_v"] == pytest.approx(0.23 - 0.5, abs=2e-3)
    assert result["xi_settled_min_v"] == pytest.approx(0.23 - 0.45, abs=2e-3)
    assert result["xi_excess_mv"] == pytest.approx(50, abs=3)
    assert result["xo_min_v"] == pytest.approx(0.66 - 0.55, abs=2e-3)
    assert result["peak_mv"] == pytest.approx(500, abs=2)
    assert result["overshoot_pct"] == pytest.approx(100 * 0.05 / 0.45, abs=0.5)
    assert result["growth_tau_us"] == pytest.approx(1e6 * 10 * PERIOD, rel=0.05)
    # 2 % of 0.45 V is left 15 * ln(0.05 / 0.009) cycles after the peak
    settle_cycles = 10 * np.log(0.5 / 2e-3) + 15 * np.log(0.05 / 0.009)
    assert result["settle_us"] == pytest.approx(1e6 * settle_cycles * PERIOD, abs=1e6 * 1.5 * PERIOD)


# missing and garbled records

def test_missing_record_fails(tmp_path):
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "no such file" in run.stderr


def test_missing_column_fails(tmp_path):
    shutil.copy(CASES / "good.txt", tmp_path / "startup_15.txt")
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "no column" in run.stderr


def test_garbled_record_fails(tmp_path):
    shutil.copy(CASES / "startup_15_garbled.txt", tmp_path / "startup_15.txt")
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "not numeric" in run.stderr
