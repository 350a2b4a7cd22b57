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
               np.full_like(time, current), np.full_like(time, clk_good)]
    with open(path, "w") as handle:
        handle.write(",".join(model.TRACE_COLUMNS) + "\n")
        for row in zip(*columns):
            handle.write("%.9e,%.6e,%.6e,%.6e,%.6e,%d\n" % row)
    return path


def ringing(ring_pct, mean=0.43, period=250e-6, stop=10e-3, step=2e-6):
    """A settled envelope with a sine ring of a known peak-to-peak share of its mean."""
    time = np.arange(0, stop + step / 2, step) + 1e-9
    return time, mean * (1 + ring_pct / 200 * np.sin(2 * math.pi * time / period))


def synthetic_run(tmp_path, name, ring_pct, vctrl, current, rises=(), final=1):
    time, amplitude = ringing(ring_pct)
    trace = model.read_trace(write_trace(tmp_path / f"{name}.csv", time, amplitude, vctrl, current))
    return {"rises": list(rises), "falls": [], "frequency_hz": 25.96e6, "end_s": 10e-3, "clk_good": final,
            "trace": trace}


# parameters

def test_sample_parameters_read_in_order():
    text = model.parameter_text(sample()).splitlines()
    assert text[0] == "temp_c 27"
    assert text[1] == "l1_h 0.0094"
    assert text[len(model.SCALARS)] == "rn 7"
    assert text[len(model.SCALARS) + 1] == "2e-05 40"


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
    params["core"]["rn_ohm"].pop()
    with pytest.raises(model.ModelError, match="7 points.*6"):
        model.check(params)


def test_mirror_columns_must_match():
    params = sample()
    params["mirror"]["current_test_a"].append(0.0)
    with pytest.raises(model.ModelError, match="mirror_test"):
        model.check(params)


def test_non_monotonic_axis_fails():
    params = sample()
    params["compression"]["amplitude_v"][3] = 0.01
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
    assert list(axis) == [0, 0.55, 0.74, 0.85, 1.0]
    assert values[2] == pytest.approx(215e-6)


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


def test_test_mode_rn():
    # the test-mode start current is 100 uA, where the sample table gives 185 ohm
    assert model.test_mode_rn(sample()) == pytest.approx(185.0)
    params = sample()
    params["mirror"]["current_test_a"][0] = 125e-6
    assert model.test_mode_rn(params) == pytest.approx(225.0)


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

def test_ring_known_answer():
    time, amplitude = ringing(2.0)
    assert model.ring_pct(time, amplitude) == pytest.approx(2.0, abs=0.01)
    time, amplitude = ringing(0.3, mean=0.2)
    assert model.ring_pct(time, amplitude) == pytest.approx(0.3, abs=0.002)


def test_ring_reads_only_the_last_two_ms():
    time, amplitude = ringing(1.0)
    early = time < 8e-3 - 1e-6
    amplitude[early] = 0.43 * (1 + 0.2 * np.sin(2 * math.pi * time[early] / 250e-6))
    assert model.ring_pct(time, amplitude) == pytest.approx(1.0, abs=0.01)


def test_ring_of_a_settled_envelope_is_zero():
    time = np.arange(0, 10e-3, 2e-6)
    assert model.ring_pct(time, np.full_like(time, 0.43)) == 0.0


def test_window_mean_known_answer():
    time = np.linspace(0, 10e-3, 5001)
    # a ramp from 0 to 1 V over 10 ms has a mean of 0.9 V over the last 2 ms
    assert model.window_mean(time, time / 10e-3) == pytest.approx(0.9, abs=1e-6)


def test_short_trace_fails():
    time = np.linspace(0, 1.5e-3, 1000)
    with pytest.raises(model.ModelError, match="shorter"):
        model.ring_pct(time, np.full_like(time, 0.43))
    time = np.linspace(0, 10e-3, 50)
    with pytest.raises(model.ModelError, match="samples"):
        model.window_mean(time, np.full_like(time, 0.43))


@pytest.mark.parametrize("ring_60, ring_15", [(0.5, 1.5), (1.5, 0.5)])
def test_figures_pick_the_worse_ring(tmp_path, ring_60, ring_15):
    startup = synthetic_run(tmp_path, "startup", ring_60, 0.70, 230e-6, rises=[7.2e-4])
    ring = synthetic_run(tmp_path, "ring", ring_15, 0.85, 49e-6)
    good = synthetic_run(tmp_path, "good", 0.0, 0.05, 100e-6, final=1)
    weak = synthetic_run(tmp_path, "weak", 0.0, 0.05, 100e-6, final=0)
    out = model.figures(startup, ring, good, weak)
    assert out["model_ring_60_pct"] == pytest.approx(ring_60, abs=0.01)
    assert out["model_ring_15_pct"] == pytest.approx(ring_15, abs=0.01)
    assert out["model_ring_pct"] == pytest.approx(1.5, abs=0.01)
    assert out["model_startup_ms"] == pytest.approx(0.72)
    assert out["model_xi_peak_mv"] == pytest.approx(430, abs=0.1)
    assert out["model_vctrl_v"] == pytest.approx(0.70) and out["model_vctrl_v_15"] == pytest.approx(0.85)
    assert out["model_current_ua"] == pytest.approx(230) and out["model_current_ua_15"] == pytest.approx(49)
    assert out["margin_good_clk_good"] == 1 and out["margin_weak_clk_good"] == 0


def test_clk_good_never_rose(tmp_path, capsys):
    startup = synthetic_run(tmp_path, "startup", 0.5, 0.70, 230e-6, rises=[], final=0)
    ring = synthetic_run(tmp_path, "ring", 0.5, 0.85, 49e-6)
    out = model.figures(startup, ring, ring, ring)
    assert "model_startup_ms" not in out
    assert not model.report(out)
    text = capsys.readouterr().out
    assert "clk_good never rose" in text and "model_startup_ms" not in text
    assert printed(text)["model_ring_pct"] == pytest.approx(0.5, abs=0.01)


def test_report_prints_every_figure(tmp_path, capsys):
    startup = synthetic_run(tmp_path, "startup", 0.5, 0.70, 230e-6, rises=[7.2e-4])
    ring = synthetic_run(tmp_path, "ring", 0.5, 0.85, 49e-6)
    assert model.report(model.figures(startup, ring, ring, ring))
    out = printed(capsys.readouterr().out)
    assert out["model_startup_ms"] == pytest.approx(0.72)
    assert len(out) == 13


# the model itself, on the sample parameters

def fixed_point(params, r1):
    """Settled amplitude, VCTRL and core current: flat envelope, integrator at rest, OTA into r_out."""
    scalars, tables = model.check(params)

    def look(name, x):
        return float(np.interp(x, *tables[name]))

    def state(vctrl):
        detector = vctrl / (scalars["r_out_ohm"] * scalars["gm_s"])
        axis, values = tables["detector"]
        amplitude = float(np.interp(detector, values, axis))
        current = look("mirror", vctrl)
        return amplitude, current, look("rn", current) * look("compression", amplitude) - r1

    low, high = 0.55, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if state(middle)[2] > 0 else (low, middle)
    amplitude, current, _ = state(low)
    return amplitude, low, current


@pytest.fixture(scope="module")
def sample_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return folder, model.run(sample(), folder)


def test_model_settles_at_its_fixed_point(sample_run):
    _, out = sample_run
    for r1, suffix in ((60.0, ""), (15.0, "_15")):
        amplitude, vctrl, current = fixed_point(sample(), r1)
        assert out[f"model_xi_peak_mv{suffix}"] == pytest.approx(1e3 * amplitude, rel=1e-3)
        assert out[f"model_vctrl_v{suffix}"] == pytest.approx(vctrl, abs=2e-3)
        assert out[f"model_current_ua{suffix}"] == pytest.approx(1e6 * current, rel=5e-3)
    assert out["model_vctrl_v"] == pytest.approx(0.705, abs=0.01)
    assert out["model_vctrl_v_15"] == pytest.approx(0.85, abs=0.01)


def test_model_grows_at_the_crystal_rate(sample_run):
    folder, out = sample_run
    trace = model.read_trace(folder / "startup_60.csv")
    time, amplitude = trace["time_s"], trace["amplitude_v"]
    params = sample()
    l1, c1, c_xi = params["crystal"]["l1_h"], params["crystal"]["c1_f"], params["core"]["c_xi_f"]
    assert amplitude[0] == pytest.approx(math.sqrt(1.380649e-23 * 300.15 * c1) / c_xi, rel=1e-3)
    small = (amplitude > 1e-6) & (amplitude < 1e-3)
    rate = np.polyfit(time[small], np.log(amplitude[small]), 1)[0]
    assert rate == pytest.approx((446 - 60) / (2 * l1), rel=5e-3)

    # growth to the buffer's 70 mV, then one to two windows of 72 us to clk_good
    growth = math.log(0.07 / amplitude[0]) / rate
    assert growth + 0.06e-3 < 1e-3 * out["model_startup_ms"] < growth + 0.2e-3


def test_model_clock_frequency(sample_run):
    # 25.96050 MHz at the rated 8 pF load, less 20 ppm/pF for the sample's 8.1 pF
    _, out = sample_run
    assert out["model_freq_hz"] == pytest.approx(25.96050e6 * (1 - 2e-6), abs=5)


def test_model_margin_screen(sample_run):
    _, out = sample_run
    assert out["margin_good_clk_good"] == 1
    assert out["margin_weak_clk_good"] == 0


def test_model_rings_little_on_the_sample(sample_run):
    _, out = sample_run
    assert 0 <= out["model_ring_pct"] < 0.1
    assert out["model_ring_pct"] == max(out["model_ring_60_pct"], out["model_ring_15_pct"])


def test_model_rejects_a_garbled_parameter_file(sample_run, tmp_path):
    folder, _ = sample_run
    command = [str(folder / "obj_dir" / model.TOP)]
    text = (folder / "model_params.txt").read_text()
    (tmp_path / "model_params.txt").write_text(text.replace("c_int_f", "c_integrator_f"))
    with pytest.raises(model.ModelError, match="exit"):
        model.simulate(command, tmp_path, "garbled", 60.0, False, 1.0)
    (tmp_path / "model_params.txt").write_text(text[: len(text) // 2])
    with pytest.raises(model.ModelError, match="exit"):
        model.simulate(command, tmp_path, "cut", 60.0, False, 1.0)


def test_model_refuses_a_step_it_cannot_resolve(sample_run, tmp_path):
    folder, _ = sample_run
    params = sample()
    params["detector"]["step_tau_s"] = 20e-9
    (tmp_path / "model_params.txt").write_text(model.parameter_text(params))
    with pytest.raises(model.ModelError, match="shorter than 40 ns"):
        model.simulate([str(folder / "obj_dir" / model.TOP)], tmp_path, "fast", 60.0, False, 1.0)
