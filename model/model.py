"""Real-number model of xo26: start-up to clk_good, amplitude loop ringing and the margin screen."""

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/xo26_model.sv", ROOT / "logic/xo26_selftest.sv", ROOT / "model/tb_model.sv"]
TOP = "tb_model"
SIMULATOR = "verilator"

STOP_MS = 10.0
SAMPLE_US = 2.0
WINDOW_S = 2e-3
MIN_WINDOW_SAMPLES = 100
GOOD_RN_OHM = 110.0
WEAK_RN_OHM = 50.0
POINTS = 64

# in the order that xo26_model reads them
SCALARS = [
    ("temp_c", ("temp_c",)),
    ("l1_h", ("crystal", "l1_h")),
    ("c1_f", ("crystal", "c1_f")),
    ("c0_f", ("crystal", "c0_f")),
    ("cl_f", ("core", "cl_f")),
    ("c_xi_f", ("core", "c_xi_f")),
    ("slope_v", ("xi_mean", "slope_v")),
    ("tau_s", ("xi_mean", "tau_s")),
    ("step_gain", ("detector", "step_gain")),
    ("step_tau_s", ("detector", "step_tau_s")),
    ("gm_s", ("ota", "gm_s")),
    ("current_max_a", ("ota", "current_max_a")),
    ("r_out_ohm", ("ota", "r_out_ohm")),
    ("vctrl_min_v", ("ota", "vctrl_min_v")),
    ("vctrl_max_v", ("ota", "vctrl_max_v")),
    ("r_z_ohm", ("loop", "r_z_ohm")),
    ("c_int_f", ("loop", "c_int_f")),
    ("c_vctrl_f", ("loop", "c_vctrl_f")),
    ("amplitude_min_v", ("buffer", "amplitude_min_v")),
]
POSITIVE = {"l1_h", "c1_f", "cl_f", "c_xi_f", "slope_v", "tau_s", "step_tau_s", "current_max_a",
            "r_out_ohm", "r_z_ohm", "c_int_f", "c_vctrl_f", "amplitude_min_v"}
TABLES = [
    ("rn", ("core", "current_a"), ("core", "rn_ohm")),
    ("compression", ("compression", "amplitude_v"), ("compression", "factor")),
    ("drop", ("xi_mean", "amplitude_v"), ("xi_mean", "drop_v")),
    ("mirror", ("mirror", "vctrl_v"), ("mirror", "current_a")),
    ("mirror_test", ("mirror", "vctrl_v"), ("mirror", "current_test_a")),
    ("detector", ("detector", "amplitude_v"), ("detector", "output_v")),
]

TRACE_COLUMNS = ["time_s", "amplitude_v", "xi_mean_v", "vctrl_v", "current_a", "clk_good"]
EVENT = re.compile(r"^clk_good ([01]) at (\S+) s$")
CLOCK = re.compile(r"^clock at (\S+) Hz$")
END = re.compile(r"^end at (\S+) s clk_good (\S+)$")


class ModelError(Exception):
    pass


# parameters

def entry(params, keys):
    node = params
    for depth, key in enumerate(keys):
        if not isinstance(node, dict) or key not in node:
            raise ModelError(f"parameters lack {'.'.join(keys[:depth + 1])}")
        node = node[key]
    return node


def scalar(params, name, keys):
    found = entry(params, keys)
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found):
        raise ModelError(f"parameter {'.'.join(keys)} is not a finite number: {found!r}")
    if name in POSITIVE and found <= 0:
        raise ModelError(f"parameter {'.'.join(keys)} must be positive, not {found}")
    return float(found)


def column(params, keys):
    found = entry(params, keys)
    if isinstance(found, (tuple, np.ndarray)):
        found = list(found.tolist() if isinstance(found, np.ndarray) else found)
    if not isinstance(found, list) or not all(
            isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) for x in found):
        raise ModelError(f"parameter {'.'.join(keys)} is not a list of finite numbers")
    return [float(x) for x in found]


def table(params, name, axis_keys, value_keys):
    axis, values = column(params, axis_keys), column(params, value_keys)
    if len(axis) != len(values):
        raise ModelError(f"table {name}: {'.'.join(axis_keys)} has {len(axis)} points, "
                         f"{'.'.join(value_keys)} has {len(values)}")
    if not 2 <= len(axis) <= POINTS:
        raise ModelError(f"table {name} has {len(axis)} points, the model takes 2 to {POINTS}")
    steps = np.diff(axis)
    if np.all(steps < 0):
        axis, values = axis[::-1], values[::-1]
    elif not np.all(steps > 0):
        raise ModelError(f"table {name}: {'.'.join(axis_keys)} is not monotonic")
    return np.array(axis), np.array(values)


def check(params):
    """Scalars and tables the model reads, with every axis rising; raises ModelError."""
    if not isinstance(params, dict):
        raise ModelError("parameters are not a JSON object")
    scalars = {name: scalar(params, name, keys) for name, keys in SCALARS}
    if scalars["temp_c"] <= -273.15:
        raise ModelError(f"temp_c {scalars['temp_c']} is below absolute zero")
    # gm keeps the sign that the OTA run gave, so that a loop wired the wrong way runs away
    if scalars["gm_s"] == 0:
        raise ModelError("gm_s is zero")
    if scalars["c0_f"] < 0 or scalars["vctrl_min_v"] >= scalars["vctrl_max_v"]:
        raise ModelError("c0_f must not be negative and vctrl_min_v must lie below vctrl_max_v")
    tables = {name: table(params, name, axis, values) for name, axis, values in TABLES}
    for name in ("mirror", "mirror_test"):
        if start_current(tables, name) <= 0:
            raise ModelError(f"table {name} gives no current at VCTRL = 0")
    return scalars, tables


def start_current(tables, name):
    axis, values = tables[name]
    return float(np.interp(0.0, axis, values))


def test_mode_rn(params):
    """rn at the test-mode start current, from the unscaled table."""
    _, tables = check(params)
    axis, values = tables["rn"]
    return float(np.interp(start_current(tables, "mirror_test"), axis, values))


def parameter_text(params):
    scalars, tables = check(params)
    lines = [f"{name} {scalars[name]:.12g}" for name, _ in SCALARS]
    for name, _, _ in TABLES:
        axis, values = tables[name]
        lines.append(f"{name} {len(axis)}")
        lines += [f"{x:.12g} {y:.12g}" for x, y in zip(axis, values)]
    return "\n".join(lines) + "\n"


# simulator

def tool(name):
    found = shutil.which(name)
    if not found:
        raise ModelError(f"{name} is not on PATH")
    return found


def build(folder, simulator):
    """Compile the model, the self-test and the testbench once; the command that runs them."""
    for source in SOURCES:
        if not source.is_file():
            raise ModelError(f"{source.relative_to(ROOT)} is missing")
    sources = [str(source) for source in SOURCES]
    if simulator == "verilator":
        objects = folder / "obj_dir"
        compile_command = [tool("verilator"), "--binary", "--timing", "--no-sched-zero-delay", "-j", "2",
                           "-Wno-fatal", "--top-module", TOP, "--Mdir", str(objects), "-o", TOP] + sources
        command = [str(objects / TOP)]
    elif simulator == "icarus":
        image = folder / f"{TOP}.vvp"
        compile_command = [tool("iverilog"), "-g2012", "-s", TOP, "-o", str(image)] + sources
        command = [tool("vvp"), "-n", str(image)]
    else:
        raise ModelError(f"unknown simulator {simulator}")
    done = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"{simulator} failed to compile the model, see {folder / 'compile.log'}")
    return command


def simulate(command, folder, name, r1_ohm, tm, rn_scale, stop_ms=STOP_MS):
    trace, events = folder / f"{name}.csv", folder / f"{name}.events"
    for stale in (trace, events):
        stale.unlink(missing_ok=True)
    plusargs = [f"+params={folder / 'model_params.txt'}", f"+r1_ohm={r1_ohm}", f"+tm={int(tm)}",
                f"+rn_scale={rn_scale:.12g}", f"+stop_ms={stop_ms}", f"+sample_us={SAMPLE_US}",
                f"+trace={trace}", f"+events={events}"]
    done = subprocess.run(command + plusargs, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        said = [line.strip() for line in (done.stdout + done.stderr).splitlines() if f"{TOP}:" in line
                or "xo26_model:" in line]
        raise ModelError(f"run {name} failed (exit {done.returncode}){': ' + said[0] if said else ''}, "
                         f"see {folder / name}.log")
    run = read_events(events)
    if abs(run["end_s"] - 1e-3 * stop_ms) > 1e-9:
        raise ModelError(f"run {name} ended at {run['end_s']} s, not at {stop_ms} ms")
    run["trace"] = read_trace(trace)
    return run


# measurement

def read_events(path):
    """clk_good transitions and the state at the end of a run."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    rises, falls, frequency, end, final = [], [], None, None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if end is not None:
            raise ModelError(f"{path}:{number}: line after the end of the run")
        event, clock, closing = EVENT.match(line), CLOCK.match(line), END.match(line)
        try:
            if event:
                (rises if event.group(1) == "1" else falls).append(float(event.group(2)))
            elif clock:
                frequency = float(clock.group(1))
            elif closing:
                end = float(closing.group(1))
                if closing.group(2) not in ("0", "1"):
                    raise ModelError(f"{path}:{number}: clk_good is {closing.group(2)} at the end")
                final = int(closing.group(2))
            else:
                raise ModelError(f"{path}:{number}: unparsed line {line!r}")
        except ValueError:
            raise ModelError(f"{path}:{number}: unparsed line {line!r}") from None
    if end is None:
        raise ModelError(f"{path}: the run did not reach its end")
    if frequency is None or not frequency > 0:
        raise ModelError(f"{path}: no clock frequency")
    return {"rises": rises, "falls": falls, "frequency_hz": frequency, "end_s": end, "clk_good": final}


def read_trace(path):
    """Columns of a model trace as arrays; raises ModelError on anything but clean rows."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip().split(",") != TRACE_COLUMNS:
        raise ModelError(f"{path}: header is not {','.join(TRACE_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path}:{number}: unparsed line {line!r}") from None
        if len(row) != len(TRACE_COLUMNS) or not all(math.isfinite(x) for x in row):
            raise ModelError(f"{path}:{number}: unparsed line {line!r}")
        rows.append(row)
    if len(rows) < 2:
        raise ModelError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: time does not rise")
    return {name: data[:, i] for i, name in enumerate(TRACE_COLUMNS)}


def last_window(time, values, span=WINDOW_S):
    time, values = np.asarray(time), np.asarray(values)
    if time[-1] - time[0] < span:
        raise ModelError(f"trace covers {time[-1] - time[0]:.4g} s, shorter than the {span} s window")
    inside = time >= time[-1] - span
    if np.count_nonzero(inside) < MIN_WINDOW_SAMPLES:
        raise ModelError(f"{np.count_nonzero(inside)} samples in the last {span} s, at least "
                         f"{MIN_WINDOW_SAMPLES} needed")
    return time[inside], values[inside]


def window_mean(time, values, span=WINDOW_S):
    time, values = last_window(time, values, span)
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def ring_pct(time, envelope, span=WINDOW_S):
    """Envelope peak-to-peak over the last span, in percent of its mean there."""
    _, inside = last_window(time, envelope, span)
    mean = window_mean(time, envelope, span)
    if mean <= 0:
        raise ModelError(f"mean envelope {mean} over the window is not positive")
    return float(100 * (inside.max() - inside.min()) / mean)


def worse(first, second):
    return max(first, second)


def figures(startup, ring_15, margin_good, margin_weak):
    """Figures of the four runs, each a read_events dict with its trace."""
    out = {}
    if startup["rises"]:
        out["model_startup_ms"] = 1e3 * startup["rises"][0]
    out["model_freq_hz"] = startup["frequency_hz"]
    for run, suffix in ((startup, ""), (ring_15, "_15")):
        trace = run["trace"]
        time = trace["time_s"]
        out[f"model_xi_peak_mv{suffix}"] = 1e3 * window_mean(time, trace["amplitude_v"])
        out[f"model_vctrl_v{suffix}"] = window_mean(time, trace["vctrl_v"])
        out[f"model_current_ua{suffix}"] = 1e6 * window_mean(time, trace["current_a"])
    out["model_ring_60_pct"] = ring_pct(startup["trace"]["time_s"], startup["trace"]["amplitude_v"])
    out["model_ring_15_pct"] = ring_pct(ring_15["trace"]["time_s"], ring_15["trace"]["amplitude_v"])
    out["model_ring_pct"] = worse(out["model_ring_60_pct"], out["model_ring_15_pct"])
    out["margin_good_clk_good"] = margin_good["clk_good"]
    out["margin_weak_clk_good"] = margin_weak["clk_good"]
    return out


def run(params, folder, simulator=SIMULATOR):
    """Compile and run the model in folder; its figures, without model_startup_ms if clk_good never rose."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_params.txt").write_text(parameter_text(params))
    rn_test = test_mode_rn(params)
    command = build(folder, simulator)
    startup = simulate(command, folder, "startup_60", 60.0, False, 1.0)
    ring_15 = simulate(command, folder, "ring_15", 15.0, False, 1.0)
    margin_good = simulate(command, folder, "margin_good", 60.0, True, GOOD_RN_OHM / rn_test)
    margin_weak = simulate(command, folder, "margin_weak", 60.0, True, WEAK_RN_OHM / rn_test)
    return figures(startup, ring_15, margin_good, margin_weak)


def report(out):
    """Print the figures as name = number; False when one is missing."""
    for name, number in out.items():
        print(f"{name} = {number:.9g}")
    if "model_startup_ms" not in out:
        print(f"clk_good never rose within {STOP_MS:g} ms of the start from the thermal level")
        return False
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", type=Path, help="model parameters, JSON")
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    parser.add_argument("--simulator", choices=["icarus", "verilator"], default=SIMULATOR)
    options = parser.parse_args(argv)
    try:
        params = json.loads(options.params.read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {options.params}: {error}") from None
    return 0 if report(run(params, options.out, options.simulator)) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        sys.exit(f"model: {error}")
