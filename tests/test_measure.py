"""Tests of benches/xomeasure.py and the clock and powerup post scripts."""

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

F0 = 25.96e6      # test sine frequency, Hz
T0 = 1 / F0


def ngspice_times(t_end, per_cycle, seed=1):
    """Time points with jittered steps, about per_cycle a test cycle, like a transient."""
    rng = np.random.default_rng(seed)
    n = int(t_end / T0 * per_cycle * 1.2) + 10
    dt = T0 / per_cycle * rng.uniform(0.5, 1.5, n)
    t = np.concatenate(([0.0], np.cumsum(dt)))
    return t[t <= t_end]


def write_wrdata(path, cols):
    """Write columns (dict name -> array) the way ngspice wrdata does."""
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    with open(path, "w") as f:
        f.write(" " + " ".join(f"{n:<15s}" for n in names) + "\n")
        np.savetxt(f, data, fmt="% .8e", delimiter=" ")


def square(t, freq, duty, lo=0.0, hi=1.8, edge=0.3e-9):
    """Square wave with linear edges: rises at phase 0, falls at phase duty."""
    ph = (t * freq) % 1.0 / freq
    period = 1 / freq
    up = np.clip(ph / edge, 0, 1)
    down = np.clip((ph - duty * period) / edge, 0, 1)
    return lo + (hi - lo) * (up - down)


def run_post(script, tmp_path, **env):
    full = dict(os.environ, SIGNOFF_DIR=str(tmp_path), **env)
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT,
                          env=full, capture_output=True, text=True, timeout=60)


# crystal constants

def test_crystal_constants():
    assert xm.load_freq(8e-12) == pytest.approx(25.96050e6, abs=10)
    assert xm.series_freq() == pytest.approx(25.95531e6, abs=10)
    assert xm.dead_rate(60) == pytest.approx(3191.5, abs=0.1)


# reading

@pytest.mark.parametrize("name", ["garbled.txt", "nocolumn.txt", "noheader.txt", "short.txt",
                                  "backwards.txt", "nan.txt", "ragged.txt", "absent.txt"])
def test_bad_files_raise(name):
    with pytest.raises(xm.MeasureError):
        xm.read_wrdata(CASES / name, ["time", "v(xi)", "v(clk)"])


def test_missing_column_message():
    with pytest.raises(xm.MeasureError, match=r"v\(clk\)"):
        xm.read_wrdata(CASES / "nocolumn.txt", ["time", "v(xi)", "v(clk)"])


def test_good_file_reads():
    d = xm.read_wrdata(CASES / "good.txt", ["TIME", "v(clk)"])
    assert len(d["TIME"]) == 20
    assert d["TIME"][1] == pytest.approx(1e-10)
    assert set(d["v(clk)"]) == {0.0, 1.8}


# crossings, frequency, duty

def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    x = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert xm.crossings(t, x, 0.5, "rise") == pytest.approx([0.25, 2.25])
    assert xm.crossings(t, x, 0.5, "fall") == pytest.approx([1.75, 3.75])


@pytest.mark.parametrize("rate", [-2e5, 1e5])
def test_sine_frequency_and_envelope_rate(tmp_path, rate):
    t = ngspice_times(300 * T0, 250)
    x = 0.9 + 0.4 * np.exp(rate * t) * np.sin(2 * math.pi * F0 * t + 0.3)
    write_wrdata(tmp_path / "s.txt", {"time": t, "v(xi)": x})
    d = xm.read_wrdata(tmp_path / "s.txt", ["time", "v(xi)"])
    assert xm.frequency(d["time"], d["v(xi)"], 0.9) == pytest.approx(F0, rel=1e-6)
    times, amps = xm.envelope(d["time"], d["v(xi)"])
    assert len(amps) in (298, 299)
    assert xm.envelope_rate(times, amps) == pytest.approx(rate, rel=0.01)
    # each cycle's amplitude sits on the envelope at the cycle's time
    assert amps == pytest.approx(0.4 * np.exp(rate * times), rel=2e-3)


def test_envelope_needs_cycles():
    t = np.linspace(0, 1.5 * T0, 100)
    with pytest.raises(xm.MeasureError):
        xm.envelope(t, np.sin(2 * math.pi * F0 * t))
    with pytest.raises(xm.MeasureError):
        xm.envelope(t, np.zeros_like(t))


def test_square_duty_and_frequency():
    t = ngspice_times(50 * T0, 300)
    x = square(t + 0.37 * T0, F0, 0.40)
    assert xm.duty_cycle(t, x, 0.9) == pytest.approx(40.0, abs=0.1)
    assert xm.duty_cycle(t, 1.8 - x, 0.9) == pytest.approx(60.0, abs=0.1)
    assert xm.frequency(t, x, 0.9) == pytest.approx(F0, rel=1e-6)


def test_flat_clock_raises():
    t = np.linspace(0, 10 * T0, 1000)
    with pytest.raises(xm.MeasureError):
        xm.frequency(t, np.zeros_like(t), 0.9)
    with pytest.raises(xm.MeasureError):
        xm.duty_cycle(t, np.full_like(t, 1.8), 0.9)


# cycle means and settling

def test_cycle_means_exact():
    period = 1e-6
    t = np.linspace(0, 10e-6, 2001)
    x = 0.5 + 0.3 * np.sin(2 * math.pi * t / period) + 0.1 * t / 10e-6
    starts, means = xm.cycle_means(t, x, period, t0=0.25e-6)
    assert len(means) == 9
    assert starts[0] == pytest.approx(0.25e-6)
    assert means == pytest.approx(0.5 + 0.1 * (starts + period / 2) / 10e-6, abs=1e-5)


def settling_nodes(t, taus):
    return {name: 0.6 + 0.2 * np.exp(-t / tau) for name, tau in taus.items()}


def expected_settle(tau):
    return tau * math.log(0.2 / 5e-3)   # 0.2 V step decays to 5 mV


@pytest.mark.parametrize("taus", [{"a": 2e-6, "b": 5e-6}, {"a": 5e-6, "b": 2e-6}])
def test_worst_node(taus):
    period = 0.1e-6
    t = np.linspace(0, 100e-6, 20001)
    for order in (list(taus), list(taus)[::-1]):
        nodes = settling_nodes(t, {n: taus[n] for n in order})
        ts, name = xm.worst_settle(t, nodes, period, t0=0.0)
        slow = max(taus, key=taus.get)
        assert name == slow
        assert ts == pytest.approx(expected_settle(taus[slow]), abs=2 * period)


def test_settled_from_start():
    t = np.linspace(0, 10e-6, 2001)
    ts, name = xm.worst_settle(t, {"x": np.full_like(t, 0.7)}, 0.1e-6, t0=1e-6)
    assert ts == pytest.approx(1e-6)


def test_still_moving_raises():
    t = np.linspace(0, 20e-6, 4001)
    nodes = settling_nodes(t, {"a": 1e-6, "b": 30e-6})   # b is far from settled at the end
    with pytest.raises(xm.MeasureError, match="b"):
        xm.worst_settle(t, nodes, 0.1e-6, t0=0.0)


def test_too_few_cycles_raises():
    t = np.linspace(0, 2e-6, 401)
    with pytest.raises(xm.MeasureError):
        xm.worst_settle(t, {"x": np.full_like(t, 0.7)}, 0.1e-6)


# crystal ring-down in ngspice

RINGDOWN = """* crystal ring-down, passive
.include {crystal}
xq xi xo crystal r1=60 i0=1m
cxi xi 0 12p
cxo xo 0 12p
* DC paths for the operating point only (loss negligible against R1)
rxi xi 0 1g
rxo xo 0 1g
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
wrdata ringdown.txt v(xi) v(xo)
.endc
.end
"""


def test_crystal_ringdown_ngspice(tmp_path):
    period = 1 / xm.load_freq(6e-12)       # 12 pF and 12 pF in series
    deck = RINGDOWN.format(crystal=ROOT / "benches" / "crystal.spice",
                           step=f"{period / 300:.4e}", stop=f"{300 * period:.4e}")
    (tmp_path / "ringdown.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "ringdown.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    d = xm.read_wrdata(tmp_path / "ringdown.txt", ["time", "v(xi)"])
    times, amps = xm.envelope(d["time"], d["v(xi)"])
    assert len(amps) >= 290
    assert xm.envelope_rate(times, amps) == pytest.approx(-xm.dead_rate(60), rel=0.03)


# clock_post

def clock_record(tmp_path, share, r1=60.0, f_err_ppm=10.0, duty=0.48, vdd=1.8):
    f = xm.load_freq() * (1 + f_err_ppm * 1e-6)
    t = ngspice_times(300 * T0, 300)
    rate = share * xm.dead_rate(r1)
    xi = 0.8 + 0.45 * np.exp(rate * t) * np.sin(2 * math.pi * f * t)
    clk = square(t + 0.2 / f, f, duty, hi=vdd)
    write_wrdata(tmp_path / "clock.txt", {"time": t, "v(xi)": xi, "v(clk)": clk})


@pytest.mark.parametrize("share", [0.0, -0.02, 0.5])
def test_clock_post_sustained(tmp_path, share):
    clock_record(tmp_path, share)
    run = run_post("clock_post.py", tmp_path, SIGNOFF_VDD="1.8")
    assert run.returncode == 0, run.stderr
    fig = figures(run.stdout)
    assert fig["xi_rate_share"] == pytest.approx(share, abs=0.01)
    assert fig["f_err_ppm"] == pytest.approx(10.0, abs=0.2)
    assert fig["duty_pct"] == pytest.approx(48.0, abs=0.1)
    assert fig["xi_peak_mv"] == pytest.approx(450 * math.exp(share * xm.dead_rate() * 11.5e-6),
                                              rel=3e-3)


@pytest.mark.parametrize("share", [-1.0, -0.1])
def test_clock_post_dead(tmp_path, share):
    clock_record(tmp_path, share)
    run = run_post("clock_post.py", tmp_path, SIGNOFF_VDD="1.8")
    assert run.returncode == 0, run.stderr
    fig = figures(run.stdout)
    assert fig["xi_rate_share"] == pytest.approx(share, abs=0.01)
    assert "f_err_ppm" not in fig and "duty_pct" not in fig
    assert "not sustained" in run.stdout


def test_clock_post_r1_from_env(tmp_path):
    clock_record(tmp_path, -1.0, r1=15.0)
    run = run_post("clock_post.py", tmp_path, SIGNOFF_VDD="1.8", CLOCK_R1="15")
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["xi_rate_share"] == pytest.approx(-1.0, abs=0.01)


def test_clock_post_vdd_level(tmp_path):
    clock_record(tmp_path, 0.0, duty=0.40, vdd=1.62)
    run = run_post("clock_post.py", tmp_path, SIGNOFF_VDD="1.62")
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["duty_pct"] == pytest.approx(40.0, abs=0.1)


def test_clock_post_unreadable(tmp_path):
    run = run_post("clock_post.py", tmp_path, SIGNOFF_VDD="1.8")
    assert run.returncode != 0 and "clock.txt" in run.stderr
    (tmp_path / "clock.txt").write_text((CASES / "garbled.txt").read_text())
    assert run_post("clock_post.py", tmp_path, SIGNOFF_VDD="1.8").returncode != 0
    clock_record(tmp_path, 0.0)
    run = run_post("clock_post.py", tmp_path)          # no SIGNOFF_VDD
    assert run.returncode != 0 and "SIGNOFF_VDD" in run.stderr


# powerup_post

def powerup_record(tmp_path, taus, t_end=80e-6, ramp_end=10e-6):
    period = 1 / xm.load_freq()
    t = np.arange(0, t_end, period / 20)
    ripple = 0.3 * np.sin(2 * math.pi * t / period)
    after = np.maximum(t - ramp_end, 0)
    cols = {"time": t}
    for node, (final, tau) in taus.items():
        cols[node] = final + 0.3 * np.exp(-after / tau) - 0.3 * (t < ramp_end)
    # bias nodes that the case does not name sit still from the end of the ramp
    for node in ("v(xdut.vctrl)", "v(xdut.vdet)", "v(xdut.vref)", "vpc", "pd2"):
        cols.setdefault(node, 0.5 * (t >= ramp_end))
    cols["v(xi)"] = cols["v(xi)"] + ripple
    cols["v(xo)"] = cols["v(xo)"] - ripple
    write_wrdata(tmp_path / "powerup.txt", cols)


def test_powerup_post(tmp_path):
    taus = {"v(xi)": (0.8, 2e-6), "v(xo)": (0.8, 6e-6), "bufin": (0.9, 3e-6)}
    powerup_record(tmp_path, taus)
    run = run_post("powerup_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    want = 6e-6 * math.log(0.3 / 5e-3) * 1e6
    assert figures(run.stdout)["settle_us"] == pytest.approx(want, abs=0.1)
    assert "v(xo)" in run.stdout


def test_powerup_post_ramp_end_env(tmp_path):
    taus = {"v(xi)": (0.8, 2e-6), "v(xo)": (0.8, 1e-6), "bufin": (0.9, 4e-6)}
    powerup_record(tmp_path, taus, ramp_end=5e-6)
    run = run_post("powerup_post.py", tmp_path, POWERUP_RAMP_END="5e-6")
    assert run.returncode == 0, run.stderr
    want = 4e-6 * math.log(0.3 / 5e-3) * 1e6
    assert figures(run.stdout)["settle_us"] == pytest.approx(want, abs=0.1)
    assert "bufin" in run.stdout


def test_powerup_post_bias_node_last(tmp_path):
    taus = {"v(xi)": (0.8, 2e-6), "v(xo)": (0.8, 1e-6), "bufin": (0.9, 1e-6), "vpc": (0.4, 5e-6)}
    powerup_record(tmp_path, taus)
    run = run_post("powerup_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["settle_us"] == pytest.approx(5e-6 * math.log(0.3 / 5e-3) * 1e6, abs=0.1)
    assert "vpc" in run.stdout


def test_powerup_post_too_short(tmp_path):
    taus = {"v(xi)": (0.8, 2e-6), "v(xo)": (0.8, 40e-6), "bufin": (0.9, 3e-6)}
    powerup_record(tmp_path, taus)
    run = run_post("powerup_post.py", tmp_path)
    assert run.returncode != 0
    assert "settle_us" not in run.stdout


def test_powerup_post_unreadable(tmp_path):
    assert run_post("powerup_post.py", tmp_path).returncode != 0
    (tmp_path / "powerup.txt").write_text((CASES / "nocolumn.txt").read_text())
    run = run_post("powerup_post.py", tmp_path)
    assert run.returncode != 0 and "bufin" in run.stderr


def test_env_float(monkeypatch):
    monkeypatch.setenv("XO26_TEST_VALUE", "1.62")
    assert xm.env_float("XO26_TEST_VALUE") == 1.62
    monkeypatch.delenv("XO26_TEST_VALUE")
    assert xm.env_float("XO26_TEST_VALUE", 2.5) == 2.5
    with pytest.raises(xm.MeasureError, match="not set"):
        xm.env_float("XO26_TEST_VALUE")
    monkeypatch.setenv("XO26_TEST_VALUE", "1.8V")
    with pytest.raises(xm.MeasureError, match="not a number"):
        xm.env_float("XO26_TEST_VALUE", 2.5)


def test_signoff_file(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert xm.signoff_file("clock.txt") == str(tmp_path / "clock.txt")
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(xm.MeasureError, match="SIGNOFF_DIR"):
        xm.signoff_file("clock.txt")


# start-up envelope
def startup_record(tau=50e-6, a0=1e-5, settled=0.43, overshoot=0.05, t_end=1.0e-3, per_cycle=60):
    """XI growing at 1/tau from a0 until it nears settled, with one decaying overshoot, on a falling mean."""
    f = xm.load_freq()
    t = np.arange(0, t_end, 1 / (f * per_cycle))
    grown = a0 * np.exp(t / tau)
    t_hit = tau * math.log(settled / a0)
    ring = np.where(t > t_hit, overshoot * settled * np.sin(2 * math.pi * (t - t_hit) / 200e-6)
                    * np.exp(-(t - t_hit) / 60e-6), 0.0)
    amp = np.minimum(grown, settled) + ring
    mean = 0.65 - 0.35 * amp / settled
    return t, mean + amp * np.sin(2 * math.pi * f * t), t_hit


def test_window_envelope_follows_microvolts():
    t, x, _ = startup_record()
    period = 1 / xm.load_freq()
    starts, amps = xm.window_envelope(t, x, period)
    assert len(starts) == int((t[-1] - t[0]) / period)
    assert amps[0] == pytest.approx(1e-5, rel=0.05)
    assert amps[-1] == pytest.approx(0.43, rel=0.01)


def test_window_envelope_too_short():
    with pytest.raises(xm.MeasureError):
        xm.window_envelope(np.linspace(0, 1e-8, 10), np.zeros(10), 1 / xm.load_freq())


def test_startup_figures_known_answer():
    tau, a0 = 50e-6, 1e-5
    t, x, t_hit = startup_record(tau=tau, a0=a0)
    period = 1 / xm.load_freq()
    starts, amps = xm.window_envelope(t, x, period)
    fig = xm.startup_figures(starts + period / 2, amps, 0.4, 2000, (1e-3, 0.1))
    assert fig["growth_tau_us"] == pytest.approx(50, rel=0.02)
    assert fig["t_target_us"] == pytest.approx(1e6 * tau * math.log(0.4 / a0), rel=0.01)
    assert fig["settled_mv"] == pytest.approx(430, rel=0.01)
    # the ring 0.05*sin(w*t)*exp(-t/60us) peaks at 0.0249 of the settled level
    assert fig["overshoot_pct"] == pytest.approx(2.49, abs=0.1)
    assert fig["peak_mv"] > fig["settled_mv"]


def test_startup_figures_never_reaches():
    t, x, _ = startup_record(settled=0.3)
    period = 1 / xm.load_freq()
    starts, amps = xm.window_envelope(t, x, period)
    with pytest.raises(xm.MeasureError, match="never reaches"):
        xm.startup_figures(starts, amps, 0.4, 2000, (1e-3, 0.1))


def test_startup_figures_too_short_after_target():
    t, x, _ = startup_record(t_end=0.6e-3)
    period = 1 / xm.load_freq()
    starts, amps = xm.window_envelope(t, x, period)
    with pytest.raises(xm.MeasureError, match="windows after the target"):
        xm.startup_figures(starts, amps, 0.4, 20000, (1e-3, 0.1))


def test_startup_post(tmp_path):
    t, x, t_hit = startup_record()
    write_wrdata(tmp_path / "startup.txt", {"time": t, "v(xi)": x, "v(xdut.vctrl)": np.zeros_like(t)})
    run = run_post("startup_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    values = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(values["growth_tau_us"]) == pytest.approx(50, rel=0.02)
    assert (tmp_path / "envelope.csv").exists()


def test_startup_post_unreadable(tmp_path):
    (tmp_path / "startup.txt").write_text("time v(xi)\n1 2\n")
    run = run_post("startup_post.py", tmp_path)
    assert run.returncode != 0
