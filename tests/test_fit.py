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


def test_compression_in_phase_resistance(tmp_path):
    # the sine current sees -80 ohm in phase and 1.2 kohm of reactance in quadrature
    time = np.arange(fit.JUDGED_FROM_S, 30e-6, 1 / (fit.FREQUENCY * 40))
    current = 1e-3
    phase = 2 * math.pi * fit.FREQUENCY * time
    difference = current * (-80 * np.sin(phase) - 1200 * np.cos(phase))
    xi = 0.33 + 0.4 * np.sin(phase)
    path = write(tmp_path / "c.txt", time, xi, xi - difference)
    amplitude, mean, resistance = fit.compression_figures(path, current)
    assert resistance == pytest.approx(80, rel=0.01)
    assert amplitude == pytest.approx(0.4, rel=0.01)
    assert mean == pytest.approx(0.33, abs=1e-3)


def test_mean_settling_time_constant(tmp_path):
    tau = 8e-6
    time = np.arange(0, 30e-6, 1 / (fit.FREQUENCY * 40))
    mean = 0.33 + 0.29 * np.exp(-time / tau)
    xi = mean + 0.4 * np.sin(2 * math.pi * fit.FREQUENCY * time)
    path = write(tmp_path / "m.txt", time, xi, xi)
    assert fit.mean_settling(path) == pytest.approx(tau, rel=0.05)


def test_mean_settling_needs_a_drop(tmp_path):
    time = np.arange(0, 30e-6, 1 / (fit.FREQUENCY * 40))
    xi = 0.6 + 0.005 * np.sin(2 * math.pi * fit.FREQUENCY * time)
    with pytest.raises(fit.FitError, match="does not settle"):
        fit.mean_settling(write(tmp_path / "m.txt", time, xi, xi))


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


def test_wrdata_rejects_a_short_file(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("a b\n1 2\n")
    with pytest.raises(fit.FitError):
        fit.wrdata(path, 2)
