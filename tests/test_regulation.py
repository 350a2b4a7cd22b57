import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import regulation  # noqa: E402
import xomeasure as xm  # noqa: E402


def window(path, rate_share=0.0, balance_mv=0.0, amplitude=0.4, cycles=300, per_cycle=200, r1=regulation.R1):
    """A regulation window with a known envelope rate, OTA balance and bias levels."""
    frequency = xm.load_freq()
    time = np.arange(cycles * per_cycle + 1) / (per_cycle * frequency)
    envelope = amplitude * np.exp(rate_share * xm.dead_rate(r1) * time)
    phase = 2 * np.pi * frequency * time
    columns = {
        "time": time,
        "v(xi)": 0.33 + envelope * np.sin(phase),
        "v(xo)": 0.95 - 1.5 * envelope * np.sin(phase),
        "v(xdut.ils)": np.full_like(time, 0.33),
        "v(xdut.vdet)": np.full_like(time, 0.35 + balance_mv / 1e3),
        "v(xdut.vref)": np.full_like(time, 0.35),
        "v(xdut.vctrl)": np.full_like(time, 0.87),
        regulation.HOLD_NODE: np.full_like(time, 0.86),
        "i(vdd)": np.full_like(time, -0.25e-3),
    }
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15s}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="% .8e")
    return path


def test_flat_and_balanced(tmp_path):
    figures = regulation.analyse(window(tmp_path / "w.txt", 0.0, 0.3))
    assert figures["flat"] and figures["balanced"]
    assert figures["xi_amplitude_mv"] == pytest.approx(400, abs=1)
    assert figures["ota_balance_mv"] == pytest.approx(0.3, abs=0.01)
    assert figures["idd_ma"] == pytest.approx(0.25, rel=1e-3)
    assert figures["vds_crest_mv"] == pytest.approx(350, abs=2)
    assert figures["xi_mean_v"] == pytest.approx(0.33, abs=2e-3)


@pytest.mark.parametrize("share", [-0.5, 0.2, -0.08])
def test_rate_share_and_sign(tmp_path, share):
    figures = regulation.analyse(window(tmp_path / "w.txt", share, 0.0))
    assert figures["xi_rate_share"] == pytest.approx(share, abs=0.01)
    assert not figures["flat"]


def test_dead_core_not_flat(tmp_path):
    # a core with no gain decays at exactly the crystal's own rate
    figures = regulation.analyse(window(tmp_path / "w.txt", -1.0, 0.0))
    assert figures["xi_rate_share"] == pytest.approx(-1.0, abs=0.01)
    assert not figures["flat"]


@pytest.mark.parametrize("balance", [2.0, -2.0])
def test_unbalanced_either_sign(tmp_path, balance):
    figures = regulation.analyse(window(tmp_path / "w.txt", 0.0, balance))
    assert figures["ota_balance_mv"] == pytest.approx(balance, abs=0.01)
    assert figures["flat"] and not figures["balanced"]


def test_report_withholds_peak(tmp_path, capsys):
    figures = regulation.analyse(window(tmp_path / "w.txt", -0.2, 0.0))
    regulation.report(figures)
    out = capsys.readouterr().out
    assert "xi_peak_mv" not in out and "not regulated" in out


def test_report_prints_peak(tmp_path, capsys):
    figures = regulation.analyse(window(tmp_path / "w.txt", 0.0, 0.0))
    regulation.report(figures)
    assert "xi_peak_mv = 400" in capsys.readouterr().out


def test_short_window_fails(tmp_path):
    with pytest.raises(xm.MeasureError):
        regulation.analyse(window(tmp_path / "w.txt", cycles=100))


@pytest.mark.parametrize("case", ["garbled.txt", "missing.txt", "good.txt"])
def test_bad_input_fails(case):
    # good.txt is a clock record, so it lacks the loop's columns
    with pytest.raises(xm.MeasureError):
        regulation.analyse(CASES / case)


def test_rate_share_follows_crystal(tmp_path):
    # the same decay is the whole dead rate of a 15 ohm crystal but a quarter of a 60 ohm one's
    path = window(tmp_path / "w.txt", -1.0, 0.0, r1=15.0)
    assert regulation.analyse(path, r1=15.0)["xi_rate_share"] == pytest.approx(-1.0, abs=0.01)
    assert regulation.analyse(path, r1=60.0)["xi_rate_share"] == pytest.approx(-0.25, abs=0.01)


def test_arguments():
    options = regulation.arguments(["--r1", "15", "--hold", "0.93", "--settle", "6000", "--points", "100"])
    assert (options.r1, options.hold, options.settle, options.points) == ([15.0], 0.93, 6000, 100)
    defaults = regulation.arguments([])
    assert (defaults.r1, defaults.hold, defaults.settle, defaults.margin) == ([regulation.R1], None, None, False)
    both = regulation.arguments(["--r1", "60", "15", "--model", "--margin"])
    assert both.r1 == [60.0, 15.0] and both.margin


def test_suffixes():
    # the first crystal's figures are bare; the model names its 60 ohm figures bare whatever comes first
    assert [regulation.suffix(r1, 60.0) for r1 in (60.0, 15.0, 22.5)] == ["", "_15", "_22.5"]
    assert regulation.suffix(60.0, 15.0) == "_60"
    assert [regulation.model_suffix(r1) for r1 in (60.0, 15.0)] == ["", "_15"]


def test_report_suffix(tmp_path, capsys):
    regulation.report(regulation.analyse(window(tmp_path / "w.txt", 0.0, 0.3)), "_15")
    printed = capsys.readouterr().out
    assert "xi_peak_mv_15 = 400" in printed and "ota_balance_mv_15 = 0.3" in printed
    assert "\nxi_peak_mv =" not in "\n" + printed
    regulation.report(regulation.analyse(window(tmp_path / "d.txt", -1.0, 0.0)), "_15")
    printed = capsys.readouterr().out
    assert "not regulated (15 ohm): envelope rate -1.000" in printed and "xi_peak_mv_15" not in printed


STATE = {"amplitude_v": 0.4303, "vctrl_v": 0.7446, "current_a": 162e-6, "xi_mean_v": 0.2968,
         "xo_mean_v": 0.7126, "ils_mean_v": 0.2929, "motional_a": 1.2888e-3}


def test_preset_from_the_model():
    state = regulation.preset(STATE)
    assert state["hold"] == 0.7446 and state["motional"] == pytest.approx(1.2888e-3)
    assert state["means"] == {"v(xi)": 0.2968, "v(xdut.ils)": 0.2929, "v(xo)": 0.7126}
    assert state["settle"] == regulation.SETTLE_CYCLES == 600


def test_preset_arguments_override():
    state = regulation.preset(STATE, hold=0.5, settle=10)
    assert (state["hold"], state["settle"]) == (0.5, 10)
    assert state["motional"] == pytest.approx(1.2888e-3)


@pytest.mark.parametrize("missing", ["vctrl_v", "motional_a", "xo_mean_v"])
def test_preset_of_an_incomplete_state_fails(missing):
    state = dict(STATE)
    del state[missing]
    with pytest.raises(KeyError):
        regulation.preset(state)


REST = """v(xdut.vdet) = 9.0e-02
v(xdut.vref) = 3.0e-01
v(xdut.xdetector.sd) = 3.1e-01
"""


def test_detector_preset():
    # balance puts vdet on vref, and the hold node keeps its 0.22 V drop above vdet
    initial = regulation.detector_preset(REST)
    assert initial["v(xdut.vdet)"] == pytest.approx(0.30)
    assert initial[regulation.DETECTOR_HOLD] == pytest.approx(0.52)


@pytest.mark.parametrize("log", [REST.replace("v(xdut.vref)", "v(xdut.vrf)"), REST.replace("3.0e-01", "nan-ish"), ""])
def test_detector_preset_bad_log_fails(log):
    with pytest.raises((regulation.SimulationError, ValueError)):
        regulation.detector_preset(log)


@pytest.mark.parametrize("argv", [["--r1", "fifteen"], ["--r1", "-15"], ["--r1", "60", "-15"], ["--r1", "15", "15"],
                                  ["--r1"], ["--margin"], ["--settle", "-1"], ["--hold", "5"], ["--points", "10"]])
def test_bad_arguments_fail(argv):
    with pytest.raises(SystemExit):
        regulation.arguments(argv)


# self-test co-simulation
def test_selftest_band_scales_with_ref_clk(monkeypatch):
    assert regulation.selftest_band() == (207, 209)
    monkeypatch.setattr(regulation, "SELFTEST_REF_HZ", 1e6)
    assert regulation.selftest_band() == (1656, 1672)


def clk_good_record(path, levels):
    time = np.linspace(0, 30e-6, len(levels))
    with open(path, "w") as handle:
        handle.write(" time v(clk_good)\n")
        np.savetxt(handle, np.column_stack([time, levels]), fmt="% .8e")
    return path


def test_clk_good_at_end(tmp_path):
    rises = clk_good_record(tmp_path / "a.txt", [0, 0, 0, 1.8, 1.8, 1.8])
    assert regulation.clk_good_at_end(rises, 1.8) == 1
    falls = clk_good_record(tmp_path / "b.txt", [0, 1.8, 1.8, 1.8, 1.8, 0])
    assert regulation.clk_good_at_end(falls, 1.8) == 0


def test_clk_good_at_end_unreadable(tmp_path):
    with pytest.raises(xm.MeasureError):
        regulation.clk_good_at_end(tmp_path / "missing.txt", 1.8)
    (tmp_path / "c.txt").write_text(" time v(clk_good)\n0 1\n")
    with pytest.raises(xm.MeasureError):
        regulation.clk_good_at_end(tmp_path / "c.txt", 1.8)
