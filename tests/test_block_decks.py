import cmath
import math

import numpy as np
import pytest

import blockdeck

OMEGA = 2 * math.pi * 26e6


def core_impedance():
    """xi-to-xo impedance of the core stand-in with c0 and the board, by nodal analysis."""
    admittance = {"xi_xo": 1 / (-500 + 1 / (1j * OMEGA * 1e-6)) + 1j * OMEGA * 3e-12,
                  "xo_gnd": 1 / 2e3 + 1j * OMEGA * 2e-12, "xi_gnd": 1j * OMEGA * 2e-12,
                  "xo_ils": 1 / 40e3, "ils_xi": 1 / 1e6}
    y = np.zeros((3, 3), complex)
    xi, xo, ils = range(3)
    for (a, b), value in {(xi, xo): admittance["xi_xo"], (xo, ils): admittance["xo_ils"],
                          (ils, xi): admittance["ils_xi"]}.items():
        y[a, a] += value
        y[b, b] += value
        y[a, b] -= value
        y[b, a] -= value
    y[xo, xo] += admittance["xo_gnd"]
    y[xi, xi] += admittance["xi_gnd"]
    v = np.linalg.solve(y, np.array([1, -1, 0], complex))
    return v[xi] - v[xo]


def test_core_rn_reads_the_standin(tmp_path):
    code, output, figures = blockdeck.run("core_rn.sp", {"xo_core.spice": "standin_core.spice"}, tmp_path)
    assert code == 0, output
    z = core_impedance()
    assert figures["rn_ohm"] == pytest.approx(-z.real, rel=1e-3)
    assert figures["rn_ohm"] > 300
    assert figures["ctot_pf"] == pytest.approx(-1e12 / (OMEGA * z.imag), rel=1e-3)
    assert figures["xo_dc_v"] == pytest.approx(0.58, abs=1e-3)
    assert figures["ils_dc_v"] == pytest.approx(0.18, abs=1e-3)
    assert figures["xi_dc_v"] == pytest.approx(0.18, abs=1e-3)


def test_core_rn_without_its_block_fails(tmp_path):
    code, output, figures = blockdeck.run("core_rn.sp", {"xo_core.spice": "standin_detector.spice"}, tmp_path)
    assert "rn_ohm" not in figures


def test_mirror_ib_reads_each_pin_with_its_sign(tmp_path):
    code, output, figures = blockdeck.run("mirror_ib.sp", {"xo_mirror.spice": "standin_mirror.spice"},
                                          tmp_path, tm=0)
    assert code == 0, output
    expected = {"ib_ua": 300, "ib_test_ua": 100, "ils_ua": 10, "idb_ua": 5, "iota_ua": 20, "ibuf_ua": 10,
                "vpc_v": 0.9, "pd2_v": 0.6}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-3), name


def test_detector_set_finds_the_balance(tmp_path):
    code, output, figures = blockdeck.run("detector_set.sp", {"xo_detector.spice": "standin_detector.spice"},
                                          tmp_path)
    assert code == 0, output
    assert figures["a_set_mv"] == pytest.approx(450, abs=2)


def test_detector_set_without_a_crossing_prints_no_set_point(tmp_path):
    code, output, figures = blockdeck.run("detector_set.sp",
                                          {"xo_detector.spice": "standin_detector_low.spice"}, tmp_path)
    assert "a_set_mv" not in figures
    assert "error: vdet never crosses vref" in output


def loop_margin(gain, first_pole_hz, second_pole_hz):
    """Crossover and phase margin of gain/((1 + jf/p1)(1 + jf/p2))."""
    frequency = np.logspace(3, 10, 200001)
    loop = gain / ((1 + 1j * frequency / first_pole_hz) * (1 + 1j * frequency / second_pole_hz))
    crossing = np.argmax(np.abs(loop) < 1)
    return frequency[crossing], 180 + np.degrees(np.angle(loop[crossing]))


def test_detector_deck_reads_transfer_load_and_both_loops(tmp_path):
    code, output, figures = blockdeck.run("detector.sp", {"xo_detector.spice": "standin_detector_loops.spice"},
                                          tmp_path, models=True)
    assert code == 0, output
    assert figures["cin_ff"] == pytest.approx(1000, rel=1e-3)
    assert figures["a_set_mv"] == pytest.approx(450, abs=2)
    assert figures["gain_det"] == pytest.approx(1, rel=0.01)
    assert figures["vref_v"] == pytest.approx(0.5, abs=1e-4)
    assert figures["vref_shift_mv"] == pytest.approx(0, abs=0.01)
    assert figures["drift_mv"] < 0.1
    assert figures["ripple_mv"] == pytest.approx(1570.8 * 0.58, rel=0.05)
    assert figures["gate_crest_v"] == pytest.approx(0.4 + 0.58 + 0.5, abs=0.02)

    bias_hz, bias_pm = loop_margin(100, 1e6, 10e6)
    assert figures["bias_gain_db"] == pytest.approx(40, abs=0.01)
    assert figures["bias_crossover_hz"] == pytest.approx(bias_hz, rel=0.02)
    assert figures["bias_pm_deg"] == pytest.approx(bias_pm, abs=1)
    diode_hz, diode_pm = loop_margin(10, 1e5, 100e6)
    assert figures["diode_gain_db"] == pytest.approx(20, abs=0.01)
    assert figures["diode_crossover_hz"] == pytest.approx(diode_hz, rel=0.02)
    assert figures["diode_pm_deg"] == pytest.approx(diode_pm, abs=1)

    # the saturation margins depend on the kit's devices, so only their presence is checked here
    for device in ("xmp1", "xmpa", "xmpb", "xmpn", "xm1", "xm2", "xmsd", "xmsr"):
        assert f"sat_{device}_mv" in figures


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_ota_deck_reads_the_worse_common_mode_either_way(tmp_path, order):
    code, output, figures = blockdeck.run("ota.sp", {"xo_ota.spice": f"standin_ota_{order}.spice"}, tmp_path,
                                          models=True)
    assert code == 0, output
    r_out = 500e6

    # the worse level has 3 mV of offset and 12 uS, the other 1 mV and 10 uS, in either order
    worse_gm = 12e-6
    assert figures["offset_mv"] == pytest.approx(1e3 * (3e-3 + 0.08 / r_out / worse_gm), abs=0.005)
    assert figures["offset_bottom_mv"] == pytest.approx(1e3 * (3e-3 - 0.3 / r_out / worse_gm), abs=0.02)
    assert figures["offset_top_mv"] == pytest.approx(1e3 * (3e-3 + 0.2 / r_out / worse_gm), abs=0.02)
    assert figures["offset_range_mv"] == pytest.approx(1e3 * (3e-3 + 0.09 / r_out / worse_gm), abs=0.02)
    assert figures["gm_us"] == pytest.approx(10, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(10e-6 * r_out), abs=0.05)
    assert figures["vctrl_max_v"] == pytest.approx(1.3, abs=0.01)
    assert figures["vctrl_min_v"] == pytest.approx(0.3, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(20, rel=0.01)
    assert "tail_margin_mv" in figures

    # vctrl impedance: r_out, c_int and r_z of the stand-in, with the 10 fF gate load beside c_int
    assert figures["rout_mohm"] == pytest.approx(500, rel=0.005)
    assert figures["cint_pf"] == pytest.approx(20.01, rel=0.002)
    assert figures["rz_mohm"] == pytest.approx(2.35, rel=0.002)
    assert figures["tz_us"] == pytest.approx(47.0, rel=0.005)


def buffer_xi_amplitude(source):
    """Amplitude at xi behind the bench's 440 ohm and 14 pF, with the stand-in's 100 fF and 500 kohm."""
    load = 1 / (1j * OMEGA * 14.1e-12 + 1 / 500e3)
    return source * abs(load / (440 + load))


def hysteresis_duty(amplitude, rise=0.02, fall=0.04):
    """Duty of a comparator that rises at rise above the mean and falls at fall below it, in %."""
    return 100 * (0.5 + (math.asin(fall / amplitude) - math.asin(rise / amplitude)) / (2 * math.pi))


@pytest.mark.parametrize("slow", ["p", "n"])
def test_buffer_deck_reads_the_standin(tmp_path, slow):
    code, output, figures = blockdeck.run("buffer.sp", {"xo_buffer.spice": f"standin_buffer_slow_{slow}.spice"},
                                          tmp_path, models=True)
    assert code == 0, output
    assert figures["cin_ff"] == pytest.approx(100, rel=1e-3)
    assert figures["rin_kohm"] == pytest.approx(500, rel=1e-3)
    assert figures["cin_400_ff"] == pytest.approx(100, rel=0.01)
    assert figures["rin_400_kohm"] == pytest.approx(500, rel=0.01)
    for tag in (70, 150, 400, 600):
        expected = hysteresis_duty(buffer_xi_amplitude(tag * 1e-3))
        assert figures[f"duty_{tag}_pct"] == pytest.approx(expected, abs=0.2), tag
    assert figures["pulses_missing"] == 0

    # 100 uA in the stand-in and the 10 uA sink through its ibuf resistor
    assert figures["idd_ua"] == pytest.approx(110, rel=0.01)
    assert figures["idle_ua"] == pytest.approx(110, rel=0.01)

    # the comparator toggles once xi reaches 40 mV below its mean; the search halves 135 mV seven times
    assert 40 <= figures["threshold_mv"] <= 41

    # a damping of 0.5 overshoots by exp(-pi / sqrt(3)); either gate may be the slow one
    assert figures["bias_overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi / math.sqrt(3)), abs=0.3)
    # vdd/2 rises at 0.09 V/us for 10 us into a 2 us filter; CLK's level into a 3 us filter of vdd
    lag = 0.09 * 2 * (1 - math.exp(-5))
    assert figures["bias_settle_us"] == pytest.approx(2 * math.log(lag / 5e-3), abs=0.1)
    enable_lag = 0.18 * 3 * (1 - math.exp(-10 / 3))
    assert figures["clk_settle_us"] == pytest.approx(3 * math.log(enable_lag / 0.18), abs=0.1)


def test_buffer_duty_deck_reads_the_standin(tmp_path):
    code, output, figures = blockdeck.run("buffer_duty.sp", {"xo_buffer.spice": "standin_buffer_slow_p.spice"},
                                          tmp_path, models=True)
    assert code == 0, output
    assert figures["duty_pct"] == pytest.approx(hysteresis_duty(buffer_xi_amplitude(0.4)), abs=0.2)


def test_buffer_deck_without_clean_pulses_prints_no_threshold(tmp_path):
    code, output, figures = blockdeck.run("buffer.sp", {"xo_buffer.spice": "standin_buffer_dead.spice"},
                                          tmp_path, models=True)
    assert "threshold_mv" not in figures
    assert figures["pulses_missing"] == 40


def test_mirror_deck_reads_core_current_floor_and_test_mode(tmp_path):
    code, output, figures = blockdeck.run("mirror.sp", {"xo_mirror.spice": "standin_mirror_steal.spice"},
                                          tmp_path)
    assert code == 0, output

    # the stand-in's current rises by a tenth a volt of its source-drain drop, from vdd to ib
    assert figures["ib_ua"] == pytest.approx(300 * (1 + 0.1 * (1.8 - 1.2)), rel=1e-3)
    assert figures["ib_floor_ua"] == pytest.approx(25 * (1 + 0.1 * (1.8 - 1.1)), rel=1e-3)
    # reset puts ib back at its netlist level of 1.2 V for the test-mode point
    assert figures["ib_tm_ua"] == pytest.approx(100 * (1 + 0.1 * (1.8 - 1.2)), rel=1e-3)
    assert figures["nc_floor"] == pytest.approx(0.45, abs=1e-4)
    assert figures["vpct_tm"] == pytest.approx(1.35, abs=1e-4)


def test_mirror_deck_without_the_inner_nodes_prints_no_floor(tmp_path):
    code, output, figures = blockdeck.run("mirror.sp", {"xo_mirror.spice": "standin_mirror.spice"}, tmp_path)
    assert "nc_floor" not in figures
