import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402


def write(path, *columns):
    np.savetxt(path, np.column_stack(columns), header=" ".join(f"c{k}" for k in range(len(columns))), comments="")
    return path


def test_rows_known_answer():
    log = "junk\ncore 100 184.8 9.3e-12\ncore 200 345.0 8.9e-12\nother 1 2\n"
    found = fit.rows(log, "core", 2)
    assert found[1, 1] == pytest.approx(345.0)
    assert found[0, 2] == pytest.approx(9.3e-12)


def test_rows_missing_and_garbled():
    with pytest.raises(fit.FitError, match="expected 3"):
        fit.rows("core 1 2\ncore 3 4\n", "core", 3)
    with pytest.raises(fit.FitError, match="garbled"):
        fit.rows("core 1 nan-ish\n", "core", 1)


def inphase_record(path, resistance=80.0, load=9.5e-12, current=1e-3, means=(0.33, 0.75, 0.3305), kick=0.0,
                   drift=0.0):
    """A run's XI, XO and ILS: the cosine drive sees -resistance in phase and load in series.

    kick moves ILS and XO together after the settling switch opens, as the real runs do, and
    drift moves XI's mean by that much over the run.
    """
    time = np.arange(0, fit.RUN_S, 1 / (fit.FREQUENCY * 80))
    omega = 2 * math.pi * fit.FREQUENCY
    difference = current * (-resistance * np.cos(omega * time) + np.sin(omega * time) / (omega * load))
    shift = np.where(time > fit.SETTLE_S, kick * np.exp(-(time - fit.SETTLE_S) / 2e-6), 0.0)
    xi = means[0] + drift * time / fit.RUN_S + 0.4 * difference
    xo = xi - difference + means[1] - means[0] + shift
    ils = means[2] + shift + 0 * time
    return write(path, time, xi, xo, ils)


@pytest.mark.parametrize("resistance, load", [(80.0, 9.5e-12), (-10.0, 7.4e-12), (300.0, 16e-12)])
def test_inphase_resistance_and_load(tmp_path, resistance, load):
    found = fit.inphase_figures(inphase_record(tmp_path / "r.txt", resistance, load, kick=0.03), 1e-3)
    assert found["resistance"] == pytest.approx(resistance, abs=0.5)
    assert found["load"] == pytest.approx(load, rel=0.005)
    # ILS sits on XI's mean and XO one level-shift drop above it, whatever the kick
    assert (found["xi_mean"], found["xo_mean"], found["ils_mean"]) == pytest.approx((0.33, 0.7495, 0.33), abs=1e-4)


def test_inphase_rejects_an_inductive_load(tmp_path):
    with pytest.raises(fit.FitError, match="not capacitive"):
        fit.inphase_figures(inphase_record(tmp_path / "r.txt", 80.0, -9.5e-12), 1e-3)


def test_inphase_needs_whole_cycles(tmp_path):
    time = np.arange(0, 2.2e-6, 1 / (fit.FREQUENCY * 40))
    path = write(tmp_path / "s.txt", time, 0.3 + 0 * time, 0.7 + 0 * time, 0.3 + 0 * time)
    with pytest.raises(fit.FitError, match="whole cycles"):
        fit.inphase_figures(path, 1e-3)


def test_resample_on_the_common_axis():
    points = [{"amplitude": a, "resistance": 100 - 100 * a, "load": 9e-12, "xi_mean": 0.6 - a, "xo_mean": 1.0,
               "ils_mean": 0.6 - a, "drive": a * 3e-3} for a in (0.01, 0.2, 0.4, 0.6)]
    found = fit.resample(points, np.array([0.1, 0.3, 0.5]))
    assert found["resistance"] == pytest.approx([90, 70, 50])
    assert found["drive"] == pytest.approx([0.3e-3, 0.9e-3, 1.5e-3])
    points[2]["amplitude"] = 0.1
    with pytest.raises(fit.FitError, match="do not rise"):
        fit.resample(points, np.array([0.1]))


def test_resample_extrapolates_the_settled_means():
    # the run at 0.6 V has not settled, so its mean is left out and the line through 0.2 V and 0.4 V goes on
    points = [{"amplitude": a, "resistance": 100.0, "load": 9e-12, "xi_mean": 0.6 - a, "xo_mean": 1.0 - a,
               "ils_mean": 0.6 - a, "drive": a * 3e-3, "settled": a < 0.5} for a in (0.01, 0.2, 0.4, 0.6)]
    points[-1]["xi_mean"] = 0.3
    found = fit.resample(points, np.array([0.3, 0.5, 0.6]))
    assert found["xi_mean"] == pytest.approx([0.3, 0.1, 0.0])
    assert found["xo_mean"] == pytest.approx([0.7, 0.5, 0.4])
    for point in points[1:]:
        point["settled"] = False
    with pytest.raises(fit.FitError, match="settled mean"):
        fit.resample(points, np.array([0.3]))


@pytest.mark.parametrize("drift", [-0.01, 0.01])
def test_inphase_marks_an_unsettled_mean(tmp_path, drift):
    found = fit.inphase_figures(inphase_record(tmp_path / "r.txt", drift=drift), 1e-3)
    assert not found["settled"]
    assert fit.inphase_figures(inphase_record(tmp_path / "s.txt", drift=drift / 10, kick=0.03), 1e-3)["settled"]


def test_loaded_correction_known_shift(tmp_path, monkeypatch):
    # the loads take 4 ohm and add 0.05 pF, and need 3 % more drive for the same amplitude
    core_row = [{"amplitude": a, "resistance": 200 - 200 * a, "load": 9e-12, "drive": a * 3e-3}
                for a in (0.005, 0.2, 0.4, 0.6)]
    loaded = {m: {"amplitude": m / 3.09, "resistance": 200 - 200 * m / 3.09 - 4, "load": 9.05e-12,
                  "drive": m * 1e-3} for m in fit.LOADED_MOTIONAL_MA}
    monkeypatch.setattr(fit, "inphase_row", lambda folder, name, motional: [loaded[motional[0]]])
    amplitudes, shift = fit.loaded_correction(tmp_path, core_row)
    assert amplitudes == pytest.approx([m / 3.09 for m in fit.LOADED_MOTIONAL_MA])
    assert shift["resistance"] == pytest.approx([-4] * 4, abs=1e-6)
    assert shift["load"] == pytest.approx([0.05e-12] * 4, rel=1e-6)
    assert shift["drive"] == pytest.approx([1.03] * 4, rel=1e-6)


def test_mean_settling_time_constant(tmp_path):
    tau = 3e-6
    time = np.arange(0, 30e-6, 1 / (fit.FREQUENCY * 40))
    mean = 0.33 + 0.29 * np.exp(-time / tau)
    xi = mean + 0.4 * np.sin(2 * math.pi * fit.FREQUENCY * time)
    path = write(tmp_path / "m.txt", time, xi, xi, xi)
    assert fit.mean_settling(path) == pytest.approx(tau, rel=0.05)


def test_mean_settling_needs_a_drop(tmp_path):
    time = np.arange(0, 30e-6, 1 / (fit.FREQUENCY * 40))
    xi = 0.6 + 0.005 * np.sin(2 * math.pi * fit.FREQUENCY * time)
    with pytest.raises(fit.FitError, match="does not settle"):
        fit.mean_settling(write(tmp_path / "m.txt", time, xi, xi, xi))


def follower_record(path, before, after, tau=None, slew=None):
    time = np.arange(1e-6, 4e-6, 192.3e-12)
    since = np.clip(time - 2.01e-6, 0, None)
    if tau is not None:
        diff = after + (before - after) * np.exp(-since / tau)
    else:
        diff = np.maximum(before - slew * since, after)
    diff = diff + 1e-3 * np.sin(2 * math.pi * fit.FREQUENCY * time)
    return write(path, time, diff)


def test_follower_attack_and_droop(tmp_path):
    change, attack = fit.follower_response(follower_record(tmp_path / "u.txt", -0.013, 0.013, tau=120e-9))
    assert change == pytest.approx(0.026, rel=0.02)
    assert attack == pytest.approx(120e-9, rel=0.2)
    change, time = fit.follower_response(follower_record(tmp_path / "d.txt", 0.013, -0.013, slew=0.2e6))
    assert change == pytest.approx(-0.026, rel=0.02)
    # a straight droop reaches 63 % of 26 mV in 82 ns at 0.2 V/us
    assert -change * (1 - 1 / math.e) / time == pytest.approx(0.2e6, rel=0.2)


def test_follower_that_does_not_move_fails(tmp_path):
    with pytest.raises(fit.FitError, match="does not follow"):
        fit.follower_response(follower_record(tmp_path / "f.txt", 0.01, 0.01, tau=100e-9))


def test_buffer_threshold_bisects(tmp_path, monkeypatch):
    # a buffer that squares from 37 mV up
    monkeypatch.setattr(fit, "ngspice", lambda folder, name, text: "")
    asked = []

    def squares(path, vdd):
        return asked[-1] >= 37.0

    def deck(header, netlist, vdd, amplitude_mv, name):
        asked.append(amplitude_mv)
        return ""

    monkeypatch.setattr(fit, "buffer_deck", deck)
    monkeypatch.setattr(fit, "full_swing", squares)
    high, low = fit.buffer_threshold(tmp_path, "h", "n", 1.8)
    assert low < 37.0 <= high
    assert high / low == pytest.approx((fit.BUFFER_HIGHEST_MV / fit.BUFFER_LOWEST_MV) ** (1 / 2 ** fit.BUFFER_STEPS))


def test_buffer_threshold_outside_its_range_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "ngspice", lambda folder, name, text: "")
    monkeypatch.setattr(fit, "buffer_deck", lambda *args: "")
    monkeypatch.setattr(fit, "full_swing", lambda path, vdd: False)
    with pytest.raises(fit.FitError, match="does not square"):
        fit.buffer_threshold(tmp_path, "h", "n", 1.8)
    monkeypatch.setattr(fit, "full_swing", lambda path, vdd: True)
    assert fit.buffer_threshold(tmp_path, "h", "n", 1.8) == (fit.BUFFER_LOWEST_MV, 0.0)


@pytest.mark.parametrize("step", [-0.02, 0.02])
def test_step_response_gain_and_time(tmp_path, step):
    tau, gain = 100e-9, 0.2
    time = np.arange(1e-6, 4e-6, 192.3e-12)
    after = time >= 2.01e-6
    diff = np.where(after, gain * step * np.exp(-(time - 2.01e-6) / tau), 0.0)
    diff += 2e-3 * np.sin(2 * math.pi * fit.FREQUENCY * time)
    found_gain, found_tau, shift = fit.step_response(write(tmp_path / "s.txt", time, diff), step)
    assert found_gain == pytest.approx(gain, rel=0.15)
    assert found_tau == pytest.approx(tau, rel=0.3)


def test_step_response_that_never_decays(tmp_path):
    time = np.arange(1e-6, 4e-6, 192.3e-12)
    diff = np.where(time >= 2.01e-6, -4e-3 * (time - 2.01e-6) / 2e-6, 0.0)
    with pytest.raises(fit.FitError, match="does not decay"):
        fit.step_response(write(tmp_path / "s.txt", time, diff), -0.02)


def test_loop_values_known_network(tmp_path):
    r_z, c_int, c_node, r_out = 1.8e6, 21e-12, 1.1e-12, 4e7
    freq = np.logspace(0, 8, 81)
    omega = 2 * math.pi * freq
    admittance = 1 / r_out + 1j * omega * c_node + 1 / (r_z + 1 / (1j * omega * c_int))
    impedance = 1 / admittance
    found = fit.loop_values(write(tmp_path / "z.txt", freq, impedance.real, impedance.imag))
    assert found[0] == pytest.approx(c_int + c_node, rel=0.02)
    assert found[1] == pytest.approx(r_z, rel=0.02)
    assert found[2] == pytest.approx(c_node, rel=0.05)
    assert found[3] == pytest.approx(r_out, rel=0.05)


def test_loop_values_reject_a_negative_capacitance(tmp_path):
    freq = np.logspace(0, 8, 81)
    impedance = 1 / (2 * math.pi * freq * 1e-12) * 1j
    with pytest.raises(fit.FitError):
        fit.loop_values(write(tmp_path / "z.txt", freq, impedance.real, impedance.imag))


def test_full_swing(tmp_path):
    time = np.arange(0, 1.9231e-6, 192.3e-12)
    square = np.where(np.sin(2 * math.pi * 26e6 * time) > 0, 1.8, 0.0)
    assert fit.full_swing(write(tmp_path / "a.txt", time, square), 1.8)
    small = 0.9 + 0.5 * np.sin(2 * math.pi * 26e6 * time)
    assert not fit.full_swing(write(tmp_path / "b.txt", time, small), 1.8)


def test_crossing_after_both_directions():
    x = np.linspace(0, 1.8, 181)
    falling = np.where(x < 1.2, 0.7e-6, -1e-6)
    assert fit.crossing_after(x, falling, 0.75, 0.35e-6, True) == pytest.approx(1.2)
    rising = np.where(x > 0.1, -0.7e-6, 0.1e-6)
    below = rising[::-1]
    assert -fit.crossing_after(-x[::-1], below, -0.75, -0.35e-6, False) == pytest.approx(0.1)


def test_wrdata_keeps_the_first_row_without_names(tmp_path):
    rows = np.column_stack([np.arange(6.0), np.arange(6.0) * 2])
    np.savetxt(tmp_path / "plain.txt", rows)
    assert fit.wrdata(tmp_path / "plain.txt", 2)[0, 1] == 0.0
    assert len(fit.wrdata(write(tmp_path / "named.txt", rows[:, 0], rows[:, 1]), 2)) == 6


def test_wrdata_rejects_a_short_file(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("a b\n1 2\n")
    with pytest.raises(fit.FitError):
        fit.wrdata(path, 2)
