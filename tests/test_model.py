"""Tests of model/model.py and of the model it runs."""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SAMPLE = CASES / "model_params_tt.json"
sys.path.insert(0, str(ROOT / "model"))

import model  # noqa: E402
from printed import figures as printed  # noqa: E402


def sample():
    return json.loads(SAMPLE.read_text())


def write_trace(path, time, amplitude, vctrl=0.7, current=230e-6, clk_good=1):
    columns = [time, amplitude, np.zeros_like(time), np.full_like(time, vctrl),
               np.full_like(time, current), np.full_like(time, 25.9606e6), np.full_like(time, clk_good)]
    with open(path, "w") as handle:
        handle.write(",".join(model.TRACE_COLUMNS) + "\n")
        for row in zip(*columns):
            handle.write("%.9e,%.6e,%.6e,%.6e,%.6e,%.3f,%d\n" % row)
    return path


def ringing(ring_pct, mean=0.43, period=250e-6, stop=10e-3, step=2e-6):
    """A settled envelope with a sine ring of a known peak-to-peak share of its mean."""
    time = np.arange(0, stop + step / 2, step) + 1e-9
    return time, mean * (1 + ring_pct / 200 * np.sin(2 * math.pi * time / period))


# parameters

def test_sample_parameters_read_in_order():
    text = model.parameter_text(sample()).splitlines()
    assert text[0] == "temp_c 27"
    assert text[1] == "l1_h 0.0094"
    assert text[len(model.SCALARS)] == "drop 10"
    assert text[len(model.SCALARS) + 1] == "0 0"
    rn = text.index("rn 7 10")
    assert text[rn + 1:rn + 3] == ["0", "2.5e-05"]
    assert float(text[rn + 18 + 10 + 1]) == pytest.approx(sample()["grid"]["rn_ohm"][1][1])


@pytest.mark.parametrize("keys", [("crystal", "l1_h"), ("mirror", "current_test_a"), ("buffer",),
                                  ("detector", "step_tau_s"), ("temp_c",)])
def test_missing_key_fails(keys):
    params = sample()
    node = params
    for key in keys[:-1]:
        node = node[key]
    del node[keys[-1]]
    with pytest.raises(model.ModelError, match=".".join(keys)):
        model.check(params)


def test_unequal_table_fails():
    params = sample()
    params["xi_mean"]["drop_v"].pop()
    with pytest.raises(model.ModelError, match="10 points.*9"):
        model.check(params)


def test_mirror_columns_must_match():
    params = sample()
    params["mirror"]["current_test_a"].append(0.0)
    with pytest.raises(model.ModelError, match="mirror_test"):
        model.check(params)


def test_non_monotonic_axis_fails():
    params = sample()
    params["xi_mean"]["amplitude_v"][3] = 0.01
    with pytest.raises(model.ModelError, match="not monotonic"):
        model.check(params)


def test_repeated_axis_point_fails():
    params = sample()
    params["mirror"]["vctrl_v"][1] = 0.0
    with pytest.raises(model.ModelError, match="not monotonic"):
        model.check(params)


def test_falling_axis_is_turned_round():
    params = sample()
    for key in ("vctrl_v", "current_a", "current_test_a"):
        params["mirror"][key].reverse()
    _, tables = model.check(params)
    axis, values = tables["mirror"]
    assert list(axis) == sample()["mirror"]["vctrl_v"]
    assert list(values) == sample()["mirror"]["current_a"]


@pytest.mark.parametrize("bad", ["9.4e-3", None, float("nan"), True, -9.4e-3])
def test_bad_scalar_fails(bad):
    params = sample()
    params["crystal"]["l1_h"] = bad
    with pytest.raises(model.ModelError, match="l1_h"):
        model.check(params)


def test_gm_keeps_its_sign_but_not_zero():
    params = sample()
    params["ota"]["gm_s"] = -abs(params["ota"]["gm_s"])
    scalars, _ = model.check(params)
    assert scalars["gm_s"] < 0
    params["ota"]["gm_s"] = 0.0
    with pytest.raises(model.ModelError, match="gm_s"):
        model.check(params)


def test_arrays_are_taken_as_tables():
    params = sample()
    params["mirror"] = {key: np.array(values) for key, values in params["mirror"].items()}
    assert model.parameter_text(params) == model.parameter_text(sample())


def test_garbled_table_fails():
    params = sample()
    params["detector"]["output_v"][1] = "x"
    with pytest.raises(model.ModelError, match="output_v"):
        model.check(params)


def simple_grid(params):
    params["grid"] = {"current_a": [0, 200e-6], "amplitude_v": [0, 0.6], "rn_ohm": [[0, 0], [400, 100]],
                      "load_f": [[10e-12, 10e-12], [9e-12, 10e-12]]}
    return params


def test_test_mode_rn():
    # the test-mode start current at the smallest amplitude, halfway up a grid of 400 ohm at 200 uA
    params = simple_grid(sample())
    params["mirror"]["current_test_a"][0] = 100e-6
    assert model.test_mode_rn(params) == pytest.approx(200.0)
    params["mirror"]["current_test_a"][0] = 150e-6
    assert model.test_mode_rn(params) == pytest.approx(300.0)


def test_interpolate_known_answer():
    _, tables = model.check(simple_grid(sample()))
    assert model.interpolate(tables["rn"], 100e-6, 0.3) == pytest.approx(125.0)
    assert model.interpolate(tables["rn"], 300e-6, 0.9) == pytest.approx(100.0)
    assert model.interpolate(tables["load"], 200e-6, 0.0) == pytest.approx(9e-12)


@pytest.mark.parametrize("damage, message", [
    (lambda grid: grid["rn_ohm"][1].pop(), "every row"),
    (lambda grid: grid["rn_ohm"].pop(), "rows"),
    (lambda grid: grid["amplitude_v"].reverse(), "does not rise"),
    (lambda grid: grid["rn_ohm"][1].__setitem__(0, "x"), "finite"),
    (lambda grid: grid["load_f"][0].__setitem__(0, 0.0), "positive"),
])
def test_bad_grid_fails(damage, message):
    params = sample()
    damage(params["grid"])
    with pytest.raises(model.ModelError, match=message):
        model.check(params)


def test_too_large_grid_fails():
    params = simple_grid(sample())
    params["grid"]["current_a"] = [k * 1e-5 for k in range(17)]
    params["grid"]["rn_ohm"] = params["grid"]["load_f"] = [[10e-12, 10e-12]] * 17
    with pytest.raises(model.ModelError, match="2 to 16"):
        model.check(params)


def test_cli_fails_on_missing_key(tmp_path):
    params = sample()
    del params["loop"]["r_z_ohm"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    done = subprocess.run([sys.executable, str(ROOT / "model/model.py"), str(path), "--out",
                           str(tmp_path / "run")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "loop.r_z_ohm" in done.stderr
    assert " = " not in done.stdout


def test_cli_fails_on_garbled_json(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(SAMPLE.read_text()[:-40])
    done = subprocess.run([sys.executable, str(ROOT / "model/model.py"), str(path), "--out",
                           str(tmp_path / "run")], capture_output=True, text=True)
    assert done.returncode != 0 and "cannot read" in done.stderr


# simulator output

def test_events_read(tmp_path):
    path = tmp_path / "run.events"
    path.write_text("clk_good 0 at 0.000000000e+00 s\nclk_good 1 at 7.266370000e-04 s\n"
                    "clk_good 0 at 2.5e-03 s\nclk_good 1 at 3.1e-03 s\nclock at 2.596044849e+07 Hz\n"
                    "end at 1.000000000e-02 s clk_good 1\n")
    run = model.read_events(path)
    assert run["rises"] == [pytest.approx(7.26637e-4), pytest.approx(3.1e-3)]
    assert run["falls"] == [0.0, pytest.approx(2.5e-3)]
    assert run["end_s"] == pytest.approx(0.01)
    assert run["frequency_hz"] == pytest.approx(25.96044849e6, abs=0.01)
    assert run["clk_good"] == 1


@pytest.mark.parametrize("text", [
    "clk_good 1 at 7.2e-04 s\nclock at 2.596e7 Hz\n",
    "clk_good 1 at 7.2e-04 s\nclock at 2.596e7 Hz\nend at 1e-2 s clk_good x\n",
    "clk_good 1 at seven s\nclock at 2.596e7 Hz\nend at 1e-2 s clk_good 1\n",
    "clk_good 1 at 7.2e-04 s\nsegmentation fault\nclock at 2.596e7 Hz\nend at 1e-2 s clk_good 1\n",
    "clock at 2.596e7 Hz\nend at 1e-2 s clk_good 1\nclk_good 0 at 1e-2 s\n",
    "clk_good 1 at 7.2e-04 s\nend at 1e-2 s clk_good 1\n",
    "clk_good 1 at 7.2e-04 s\nclock at nan Hz\nend at 1e-2 s clk_good 1\n",
    "",
])
def test_bad_events_fail(tmp_path, text):
    path = tmp_path / "run.events"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_events(path)


def test_missing_output_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.read_events(tmp_path / "absent.events")
    with pytest.raises(model.ModelError, match="missing"):
        model.read_trace(tmp_path / "absent.csv")


def test_trace_reads(tmp_path):
    time, amplitude = ringing(1.0)
    trace = model.read_trace(write_trace(tmp_path / "t.csv", time, amplitude))
    assert len(trace["time_s"]) == len(time)
    assert trace["amplitude_v"][0] == pytest.approx(amplitude[0], rel=1e-6)


@pytest.mark.parametrize("damage", ["header", "nan", "word", "short_row", "time_back", "x_clk_good", "empty"])
def test_bad_trace_fails(tmp_path, damage):
    time, amplitude = ringing(1.0, stop=0.2e-3)
    path = write_trace(tmp_path / "t.csv", time, amplitude)
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("vctrl_v", "vctrl")
    elif damage == "nan":
        lines[5] = lines[5].replace(lines[5].split(",")[1], "nan")
    elif damage == "word":
        lines[5] = "ERROR: out of memory"
    elif damage == "short_row":
        lines[5] = lines[5].rsplit(",", 1)[0]
    elif damage == "time_back":
        lines[5], lines[6] = lines[6], lines[5]
    elif damage == "x_clk_good":
        lines[5] = lines[5][:-1] + "x"
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError):
        model.read_trace(path)


def test_failed_simulator_fails(tmp_path):
    (tmp_path / "model_params.txt").write_text("")
    with pytest.raises(model.ModelError, match="exit 1"):
        model.simulate(["false"], tmp_path, "dead", 60.0, False, 1.0)
    with pytest.raises(model.ModelError, match="missing"):
        model.simulate(["true"], tmp_path, "silent", 60.0, False, 1.0)


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SOURCES", model.SOURCES[:1] + [model.ROOT / "logic/absent.sv"])
    with pytest.raises(model.ModelError, match="logic/absent.sv is missing"):
        model.build(tmp_path, "verilator")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.shutil, "which", lambda name: None)
    with pytest.raises(model.ModelError, match="verilator is not on PATH"):
        model.build(tmp_path, "verilator")
    with pytest.raises(model.ModelError, match="unknown simulator"):
        model.build(tmp_path, "nosim")


# measurement

def damped(ratio_pct, settled=0.43, first=0.04, period=170e-6, start=0.8e-3, stop=10e-3, step=2e-6):
    """An envelope ringing about settled from start, successive extremes ratio_pct % of each other."""
    time = np.arange(0, stop + step / 2, step) + 1e-9
    sigma = -math.log(ratio_pct / 100) / (period / 2)
    since = np.clip(time - start, 0, None)
    envelope = settled + first * np.exp(-sigma * since) * np.sin(2 * math.pi * since / period)
    envelope[time < start] = settled * time[time < start] / start
    return time, envelope


@pytest.mark.parametrize("ratio", [40.0, 5.0, 2.5])
def test_decay_ratio_known_answer(ratio):
    time, envelope = damped(ratio)
    assert model.decay_ratio_pct(time, envelope, 0.8e-3, 0.43, floor=1e-5) == pytest.approx(ratio, rel=0.03)


def test_decay_ratio_ignores_extremes_below_the_floor():
    # 40 mV, 1 mV, 25 uV: the second pair starts below a 0.5 mV floor
    time, envelope = damped(2.5)
    assert model.decay_ratio_pct(time, envelope, 0.8e-3, 0.43) == pytest.approx(2.5, rel=0.03)
    assert model.decay_ratio_pct(time, envelope, 0.8e-3, 0.43, floor=0.05) == 0.0


@pytest.mark.parametrize("order", [(30.0, 4.0), (4.0, 30.0)])
def test_decay_ratio_picks_the_worse_pair(order):
    deviation = [0.04, -0.04 * order[0] / 100, 0.04 * order[0] * order[1] / 1e4]
    time = np.arange(0, 7e-3, 2e-6)
    envelope = np.full_like(time, 0.43)
    for k, value in enumerate(deviation):
        piece = (time >= (1 + k) * 1e-3) & (time < (1.8 + k) * 1e-3)
        envelope[piece] += value * np.sin(math.pi * (time[piece] - (1 + k) * 1e-3) / 0.8e-3)
    assert model.decay_ratio_pct(time, envelope, 1e-3, 0.43, floor=1e-6) == pytest.approx(max(order), rel=0.01)


def test_decay_ratio_of_a_settling_envelope_is_zero():
    time = np.arange(0, 10e-3, 2e-6)
    approach = 0.43 + 0.03 * np.exp(-time / 0.2e-3)
    assert model.decay_ratio_pct(time, approach, 0.0, 0.43) == 0.0


def test_decay_ratio_needs_samples():
    time = np.linspace(0, 1e-3, 100)
    with pytest.raises(model.ModelError, match="no samples"):
        model.decay_ratio_pct(time, np.full_like(time, 0.43), 2e-3, 0.43)


def test_window_mean_known_answer():
    time = np.linspace(0, 10e-3, 5001)
    # a ramp from 0 to 1 V over 10 ms has a mean of 0.95 V over the last 1 ms, 0.55 V over the ms before 6 ms
    assert model.window_mean(time, time / 10e-3) == pytest.approx(0.95, abs=2e-4)
    assert model.window_mean(time, time / 10e-3, 6e-3) == pytest.approx(0.55, abs=2e-4)


def test_short_trace_fails():
    time = np.linspace(0, 0.5e-3, 1000)
    with pytest.raises(model.ModelError, match="window"):
        model.window_mean(time, np.full_like(time, 0.43))
    time = np.linspace(0, 10e-3, 50)
    with pytest.raises(model.ModelError, match="samples"):
        model.window_mean(time, np.full_like(time, 0.43))


def loop_run(tmp_path, name, ratio, current_dip=0.0, rises=(7.2e-4,), final=1):
    """A loop run: start-up ringing at ratio % and the core current dipping by current_dip after it."""
    time, envelope = damped(ratio)
    current = np.full_like(time, 160e-6)
    current[(time > 0.9e-3) & (time < 1.0e-3)] -= current_dip
    current[time < 0.8e-3] = 300e-6
    columns = [time, envelope, np.full_like(time, 0.3), np.full_like(time, 0.74), current,
               np.full_like(time, 25.9606e6), np.full_like(time, final)]
    path = tmp_path / f"{name}.csv"
    with open(path, "w") as handle:
        handle.write(",".join(model.TRACE_COLUMNS) + "\n")
        for row in zip(*columns):
            handle.write("%.9e,%.6e,%.6e,%.6e,%.6e,%.3f,%d\n" % row)
    return {"rises": list(rises), "falls": [], "frequency_hz": 25.9606e6, "end_s": 10e-3, "clk_good": final,
            "trace": model.read_trace(path)}


@pytest.mark.parametrize("ring_60, ring_15", [(5.0, 30.0), (30.0, 5.0)])
def test_figures_pick_the_worse_ring_and_current(tmp_path, ring_60, ring_15):
    runs = {60.0: loop_run(tmp_path, "a", ring_60, 100e-6 if ring_60 > ring_15 else 20e-6),
            15.0: loop_run(tmp_path, "b", ring_15, 100e-6 if ring_15 > ring_60 else 20e-6)}
    out = model.figures(runs, sample())
    assert out["model_ring_pct"] == pytest.approx(30.0, rel=0.03)
    assert out["model_ring_start_60_pct"] == pytest.approx(ring_60, rel=0.03)
    assert out["model_least_current_ua"] == pytest.approx(60.0, abs=1e-3)
    floor = 1e6 * sample()["mirror"]["current_a"][-1]
    assert out["model_current_floor_ua"] == pytest.approx(floor)
    assert out["model_current_floor_ratio"] == pytest.approx(60.0 / floor, rel=1e-4)
    assert out["model_startup_ms"] == pytest.approx(0.72)
    assert out["model_xi_peak_mv"] == pytest.approx(430, abs=0.5)


def test_clk_good_never_rose(tmp_path, capsys):
    runs = {60.0: loop_run(tmp_path, "a", 5.0, rises=(), final=0), 15.0: loop_run(tmp_path, "b", 5.0)}
    out = model.figures(runs, sample())
    assert "model_startup_ms" not in out
    assert not model.report(out)
    text = capsys.readouterr().out
    assert "clk_good never rose" in text and "model_startup_ms" not in text
    assert printed(text)["model_ring_pct"] == pytest.approx(5.0, rel=0.03)


def test_margin_threshold_bisects(monkeypatch):
    # a die passes from 77.3 ohm of test-mode Rn up
    monkeypatch.setattr(model, "margin_clk_good", lambda command, folder, name, rn, rn_test, *rest: int(rn >= 77.3))
    found = model.margin_threshold(None, None, 100.0, "t")
    assert found == pytest.approx(77.3, abs=(model.GOOD_RN_OHM - model.WEAK_RN_OHM) / 2 ** model.THRESHOLD_STEPS)


@pytest.mark.parametrize("passes, message", [(lambda rn: 0, "fails"), (lambda rn: 1, "passes")])
def test_margin_threshold_outside_its_bracket_fails(monkeypatch, passes, message):
    monkeypatch.setattr(model, "margin_clk_good", lambda command, folder, name, rn, rn_test, *rest: passes(rn))
    with pytest.raises(model.ModelError, match=message):
        model.margin_threshold(None, None, 100.0, "t")


# the model itself, on the sample parameters

def fixed_point(params, r1):
    """Settled amplitude, VCTRL and core current: flat envelope, integrator at rest, OTA into r_out
    from its zero-current level."""
    scalars, tables = model.check(params)

    def state(vctrl):
        detector = (vctrl - scalars["loop_dc_v"]) / (scalars["r_out_ohm"] * scalars["gm_s"])
        axis, values = tables["detector"]
        amplitude = float(np.interp(detector, values, axis))
        current = float(np.interp(vctrl, *tables["mirror"]))
        return amplitude, current, model.interpolate(tables["rn"], current, amplitude) - r1

    low, high = 0.55, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if state(middle)[2] > 0 else (low, middle)
    amplitude, current, _ = state(low)
    return amplitude, low, current


@pytest.fixture(scope="module")
def sample_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    out, runs = model.run(sample(), folder)
    return folder, out, runs


def test_model_settles_at_its_fixed_point(sample_run):
    _, out, _ = sample_run
    for r1, suffix in ((60.0, ""), (15.0, "_15")):
        amplitude, vctrl, current = fixed_point(sample(), r1)
        assert out[f"model_xi_peak_mv{suffix}"] == pytest.approx(1e3 * amplitude, rel=1e-3)
        assert out[f"model_vctrl_v{suffix}"] == pytest.approx(vctrl, abs=2e-3)
        assert out[f"model_current_ua{suffix}"] == pytest.approx(1e6 * current, rel=5e-3)


def test_model_grows_at_the_crystal_rate(sample_run):
    folder, out, _ = sample_run
    trace = model.read_trace(folder / "loop_60.csv")
    time, amplitude = trace["time_s"], trace["amplitude_v"]
    params = sample()
    scalars, tables = model.check(params)
    l1, c1, c_xi = params["crystal"]["l1_h"], params["crystal"]["c1_f"], params["core"]["c_xi_f"]
    assert amplitude[0] == pytest.approx(math.sqrt(1.380649e-23 * 300.15 * c1) / c_xi, rel=1e-3)
    small = (amplitude > 1e-6) & (amplitude < 1e-3)
    rate = np.polyfit(time[small], np.log(amplitude[small]), 1)[0]
    rn = model.interpolate(tables["rn"], model.start_current(tables, "mirror"), 0.0)
    assert rate == pytest.approx((rn - 60) / (2 * l1), rel=5e-3)

    # growth to the buffer's smallest squared amplitude, then one to two windows of 72 us to clk_good
    growth = math.log(params["buffer"]["amplitude_min_v"] / amplitude[0]) / rate
    assert growth + 0.06e-3 < 1e-3 * out["model_startup_ms"] < growth + 0.2e-3


def test_model_clock_frequency(sample_run):
    # the crystal at the series load that the grid gives at the settled current and amplitude
    _, out, _ = sample_run
    params = sample()
    _, tables = model.check(params)
    load = model.interpolate(tables["load"], 1e-6 * out["model_current_ua"], 1e-3 * out["model_xi_peak_mv"])
    l1, c1 = params["crystal"]["l1_h"], params["crystal"]["c1_f"]
    assert out["model_freq_hz"] == pytest.approx(1 / (2 * math.pi * math.sqrt(l1 * c1 * load / (c1 + load))), abs=1)
    assert out["model_f_err_ppm"] == pytest.approx(1e6 * (out["model_freq_hz"] / model.rated_frequency(params) - 1))


def test_model_steps_its_crystal(sample_run):
    # a quarter more resistance at 6 ms needs more current at the same amplitude
    folder, _, _ = sample_run
    trace = model.read_trace(folder / "loop_60.csv")
    time, current = trace["time_s"], trace["current_a"]
    before = model.window_mean(time, current, 1e-3 * model.STEP_MS)
    after = model.window_mean(time, current)
    _, tables = model.check(sample())
    amplitude = model.window_mean(time, trace["amplitude_v"])
    assert model.interpolate(tables["rn"], after, amplitude) == pytest.approx(75.0, rel=0.01)
    assert after > before


def test_settled_state_for_the_benches(sample_run):
    _, out, runs = sample_run
    params = sample()
    state = model.settled_state(params, runs[15.0])
    assert state["amplitude_v"] == pytest.approx(1e-3 * out["model_xi_peak_mv_15"])
    assert state["vctrl_v"] == pytest.approx(out["model_vctrl_v_15"])
    for name in model.LEVELS:
        axes = model.grid(params, name, ("levels", "current_a"), ("levels", "amplitude_v"), ("levels", name))
        assert state[name] == pytest.approx(model.interpolate(axes, state["current_a"], state["amplitude_v"]))
    # about 3 mA of motional current a volt of XI, and XI's mean lower than at rest
    assert state["motional_a"] / state["amplitude_v"] == pytest.approx(3e-3, rel=0.1)
    assert state["xi_mean_v"] < params["levels"]["xi_mean_v"][0][0]

    # a smaller amplitude at the same current drives less motional current and rectifies less
    lower = model.settled_state(params, runs[15.0], 0.985)
    assert lower["amplitude_v"] == pytest.approx(0.985 * state["amplitude_v"])
    assert lower["current_a"] == state["current_a"] and lower["vctrl_v"] == state["vctrl_v"]
    assert lower["motional_a"] < state["motional_a"] and lower["xi_mean_v"] > state["xi_mean_v"]


def test_model_margin_screen(sample_run):
    folder, _, _ = sample_run
    command = [str(folder / "obj_dir" / model.TOP)]
    rn_test = model.test_mode_rn(sample())
    assert model.margin_clk_good(command, folder, "good", model.GOOD_RN_OHM, rn_test) == 1
    assert model.margin_clk_good(command, folder, "weak", model.WEAK_RN_OHM, rn_test) == 0


def test_model_rejects_a_garbled_parameter_file(sample_run, tmp_path):
    folder, _, _ = sample_run
    command = [str(folder / "obj_dir" / model.TOP)]
    text = (folder / "model_params.txt").read_text()
    (tmp_path / "model_params.txt").write_text(text.replace("c_int_f", "c_integrator_f"))
    with pytest.raises(model.ModelError, match="exit"):
        model.simulate(command, tmp_path, "garbled", 60.0, False, 1.0)
    (tmp_path / "model_params.txt").write_text(text[: len(text) // 2])
    with pytest.raises(model.ModelError, match="exit"):
        model.simulate(command, tmp_path, "cut", 60.0, False, 1.0)


def test_model_refuses_a_step_it_cannot_resolve(sample_run, tmp_path):
    folder, _, _ = sample_run
    params = sample()
    params["detector"]["step_tau_s"] = 20e-9
    (tmp_path / "model_params.txt").write_text(model.parameter_text(params))
    with pytest.raises(model.ModelError, match="shorter than 40 ns"):
        model.simulate([str(folder / "obj_dir" / model.TOP)], tmp_path, "fast", 60.0, False, 1.0)


def test_model_rings_with_a_thirtieth_of_r_z(sample_run, tmp_path):
    # the integrator's zero cut to a thirtieth: the loop's damping goes, and the figure must show it
    # on the 60 ohm crystal too, where the sample's loop does not ring
    _, nominal, _ = sample_run
    assert nominal["model_ring_step_60_pct"] < 2 and nominal["model_ring_start_60_pct"] < 2
    params = sample()
    params["loop"]["r_z_ohm"] /= 30
    out, _ = model.run(params, tmp_path)
    assert out["model_ring_step_60_pct"] > 2 and out["model_ring_start_60_pct"] > 2
    assert out["model_ring_pct"] > 2
