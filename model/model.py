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
WINDOW_S = 1e-3
MIN_WINDOW_SAMPLES = 100
GOOD_RN_OHM = 110.0
WEAK_RN_OHM = 50.0
POINTS = 64
GRID_POINTS = 16
RATED_LOAD_F = 8e-12

# loop runs: start-up, then the crystal's resistance a quarter higher
STEP_MS = 6.0
STEP_SHARE = 1.25
RING_FLOOR_V = 0.5e-3
CRYSTALS = (60.0, 15.0)

# margin screen: threshold by bisection between the weak and good dies, and again with the
# buffer's smallest squared amplitude doubled and with the thermal start ten times higher
THRESHOLD_STEPS = 6
AMPLITUDE_MIN_FACTOR = 2.0
START_FACTOR = 10.0

# in the order that xo26_model reads them
SCALARS = [
    ("temp_c", ("temp_c",)),
    ("l1_h", ("crystal", "l1_h")),
    ("c1_f", ("crystal", "c1_f")),
    ("c_xi_f", ("core", "c_xi_f")),
    ("slope_v", ("xi_mean", "slope_v")),
    ("tau_s", ("xi_mean", "tau_s")),
    ("step_gain", ("detector", "step_gain")),
    ("step_tau_s", ("detector", "step_tau_s")),
    ("attack_s", ("detector", "attack_s")),
    ("droop_v_per_s", ("detector", "droop_v_per_s")),
    ("gm_s", ("ota", "gm_s")),
    ("current_max_a", ("ota", "current_max_a")),
    ("r_out_ohm", ("ota", "r_out_ohm")),
    ("loop_dc_v", ("ota", "loop_dc_v")),
    ("vctrl_min_v", ("ota", "vctrl_min_v")),
    ("vctrl_max_v", ("ota", "vctrl_max_v")),
    ("r_z_ohm", ("loop", "r_z_ohm")),
    ("c_int_f", ("loop", "c_int_f")),
    ("c_vctrl_f", ("loop", "c_vctrl_f")),
    ("amplitude_min_v", ("buffer", "amplitude_min_v")),
]
POSITIVE = {"l1_h", "c1_f", "c_xi_f", "slope_v", "tau_s", "step_tau_s", "attack_s", "droop_v_per_s",
            "current_max_a", "r_out_ohm", "r_z_ohm", "c_int_f", "c_vctrl_f", "amplitude_min_v"}
TABLES = [
    ("drop", ("xi_mean", "amplitude_v"), ("xi_mean", "drop_v")),
    ("mirror", ("mirror", "vctrl_v"), ("mirror", "current_a")),
    ("mirror_test", ("mirror", "vctrl_v"), ("mirror", "current_test_a")),
    ("detector", ("detector", "amplitude_v"), ("detector", "output_v")),
]
GRIDS = [
    ("rn", ("grid", "current_a"), ("grid", "amplitude_v"), ("grid", "rn_ohm")),
    ("load", ("grid", "current_a"), ("grid", "amplitude_v"), ("grid", "load_f")),
]
LEVELS = ["xi_mean_v", "xo_mean_v", "ils_mean_v", "motional_a"]

TRACE_COLUMNS = ["time_s", "amplitude_v", "xi_mean_v", "vctrl_v", "current_a", "frequency_hz", "clk_good"]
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


def grid(params, name, x_keys, y_keys, value_keys, points=GRID_POINTS):
    """Axes and values of a grid, both axes rising, values indexed [x][y]."""
    x_axis, y_axis = column(params, x_keys), column(params, y_keys)
    found = entry(params, value_keys)
    if isinstance(found, np.ndarray):
        found = found.tolist()
    if not isinstance(found, list) or len(found) != len(x_axis):
        raise ModelError(f"grid {name}: {'.'.join(value_keys)} needs {len(x_axis)} rows")
    values = [column({"row": row}, ("row",)) for row in found]
    if any(len(row) != len(y_axis) for row in values):
        raise ModelError(f"grid {name}: every row of {'.'.join(value_keys)} needs {len(y_axis)} points")
    for axis, keys in ((x_axis, x_keys), (y_axis, y_keys)):
        if not 2 <= len(axis) <= points:
            raise ModelError(f"grid {name}: {'.'.join(keys)} has {len(axis)} points, the model takes 2 to {points}")
        if not np.all(np.diff(axis) > 0):
            raise ModelError(f"grid {name}: {'.'.join(keys)} does not rise")
    return np.array(x_axis), np.array(y_axis), np.array(values)


def interpolate(axes, x, y):
    """Bilinear value of a grid at (x, y), held at its edges, as the model takes it."""
    x_axis, y_axis, values = axes
    x, y = float(np.clip(x, x_axis[0], x_axis[-1])), float(np.clip(y, y_axis[0], y_axis[-1]))
    i = min(int(np.searchsorted(x_axis, x, side="right")) - 1, len(x_axis) - 2)
    j = min(int(np.searchsorted(y_axis, y, side="right")) - 1, len(y_axis) - 2)
    u = (x - x_axis[i]) / (x_axis[i + 1] - x_axis[i])
    v = (y - y_axis[j]) / (y_axis[j + 1] - y_axis[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def check(params):
    """Scalars, tables and grids the model reads, with every axis rising; raises ModelError."""
    if not isinstance(params, dict):
        raise ModelError("parameters are not a JSON object")
    scalars = {name: scalar(params, name, keys) for name, keys in SCALARS}
    if scalars["temp_c"] <= -273.15:
        raise ModelError(f"temp_c {scalars['temp_c']} is below absolute zero")
    # gm keeps the sign that the OTA run gave, so that a loop wired the wrong way runs away
    if scalars["gm_s"] == 0:
        raise ModelError("gm_s is zero")
    if scalars["vctrl_min_v"] >= scalars["vctrl_max_v"]:
        raise ModelError("vctrl_min_v must lie below vctrl_max_v")
    tables = {name: table(params, name, axis, values) for name, axis, values in TABLES}
    for name in ("mirror", "mirror_test"):
        if start_current(tables, name) <= 0:
            raise ModelError(f"table {name} gives no current at VCTRL = 0")
    for name, x_keys, y_keys, value_keys in GRIDS:
        tables[name] = grid(params, name, x_keys, y_keys, value_keys)
    if np.any(tables["load"][2] <= 0):
        raise ModelError("grid load: every series load must be positive")
    return scalars, tables


def start_current(tables, name):
    axis, values = tables[name]
    return float(np.interp(0.0, axis, values))


def test_mode_rn(params):
    """rn at the test-mode start current and the smallest amplitude, from the unscaled grid."""
    _, tables = check(params)
    return interpolate(tables["rn"], start_current(tables, "mirror_test"), 0.0)


def rated_frequency(params):
    """Crystal frequency at its rated 8 pF load, Hz."""
    scalars, _ = check(params)
    series = entry(params, ("crystal", "c0_f")) + RATED_LOAD_F
    return 1 / (2 * math.pi * math.sqrt(scalars["l1_h"] * scalars["c1_f"] * series / (scalars["c1_f"] + series)))


def parameter_text(params):
    scalars, tables = check(params)
    lines = [f"{name} {scalars[name]:.12g}" for name, _ in SCALARS]
    for name, _, _ in TABLES:
        axis, values = tables[name]
        lines.append(f"{name} {len(axis)}")
        lines += [f"{x:.12g} {y:.12g}" for x, y in zip(axis, values)]
    for name, *_ in GRIDS:
        x_axis, y_axis, values = tables[name]
        lines.append(f"{name} {len(x_axis)} {len(y_axis)}")
        lines += [f"{x:.12g}" for x in x_axis] + [f"{y:.12g}" for y in y_axis]
        lines += [f"{v:.12g}" for v in values.flatten()]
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


def simulate(command, folder, name, r1_ohm, tm, rn_scale, stop_ms=STOP_MS, start_scale=1.0, step_ms=0.0,
             r1_step_ohm=None, params_file="model_params.txt"):
    trace, events = folder / f"{name}.csv", folder / f"{name}.events"
    for stale in (trace, events):
        stale.unlink(missing_ok=True)
    plusargs = [f"+params={folder / params_file}", f"+r1_ohm={r1_ohm}", f"+tm={int(tm)}",
                f"+rn_scale={rn_scale:.12g}", f"+start_scale={start_scale:.12g}", f"+step_ms={step_ms}",
                f"+r1_step_ohm={r1_ohm if r1_step_ohm is None else r1_step_ohm}",
                f"+stop_ms={stop_ms}", f"+sample_us={SAMPLE_US}", f"+trace={trace}", f"+events={events}"]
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


def window(time, values, stop=None, span=WINDOW_S):
    """Samples of the span that ends at stop (default: the end of the trace)."""
    time, values = np.asarray(time), np.asarray(values)
    stop = time[-1] if stop is None else stop
    if stop - time[0] < span or stop > time[-1] + 1e-12:
        raise ModelError(f"trace from {time[0]:.4g} s to {time[-1]:.4g} s holds no {span} s window ending at {stop:.4g} s")
    inside = (time >= stop - span) & (time <= stop + 1e-12)
    if np.count_nonzero(inside) < MIN_WINDOW_SAMPLES:
        raise ModelError(f"{np.count_nonzero(inside)} samples in the {span} s window, at least "
                         f"{MIN_WINDOW_SAMPLES} needed")
    return time[inside], values[inside]


def window_mean(time, values, stop=None, span=WINDOW_S):
    time, values = window(time, values, stop, span)
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def extremes(deviation):
    """Largest deviation of each run of one sign, in order."""
    deviation = np.asarray(deviation, float)
    sign = np.sign(deviation)
    out = []
    start = 0
    for k in range(1, len(deviation) + 1):
        if k == len(deviation) or sign[k] != sign[start]:
            piece = deviation[start:k]
            out.append(float(piece[np.argmax(np.abs(piece))]))
            start = k
    return [value for value in out if value != 0.0]


def decay_ratio_pct(time, envelope, start, settled, floor=RING_FLOOR_V):
    """Worst ratio of successive extremes of the envelope's deviation from settled, after start, in %.

    An extreme smaller than floor starts no pair, so the slow tail of a settled loop reads 0.
    """
    time, envelope = np.asarray(time), np.asarray(envelope)
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise ModelError(f"no samples after {start:.4g} s to judge the ringing")
    found = extremes(envelope[after] - settled)
    ratios = [abs(later / earlier) for earlier, later in zip(found, found[1:]) if abs(earlier) >= floor]
    return 100 * max(ratios, default=0.0)


def first_reach(time, envelope, level):
    """First time the envelope reaches level; None if never."""
    above = np.nonzero(np.asarray(envelope) >= level)[0]
    return float(np.asarray(time)[above[0]]) if len(above) else None


def loop_figures(run, step_s, floor=RING_FLOOR_V):
    """Settled state before the step, ringing after start-up and after the step, least current after start-up."""
    trace = run["trace"]
    time, amplitude, current = trace["time_s"], trace["amplitude_v"], trace["current_a"]
    settled = window_mean(time, amplitude, step_s)
    reach = first_reach(time, amplitude, settled)
    if reach is None:
        raise ModelError(f"the envelope never reaches its settled level of {1e3 * settled:.4g} mV")
    before = time < step_s
    start_ring = decay_ratio_pct(time[before], amplitude[before], reach, settled, floor)
    step_ring = decay_ratio_pct(time, amplitude, step_s, window_mean(time, amplitude), floor)
    return {"settled_v": settled, "vctrl_v": window_mean(time, trace["vctrl_v"], step_s),
            "current_a": window_mean(time, current, step_s),
            "frequency_hz": window_mean(time, trace["frequency_hz"], step_s),
            "xi_mean_v": window_mean(time, trace["xi_mean_v"], step_s),
            "reach_s": reach, "ring_start_pct": start_ring, "ring_step_pct": step_ring,
            "least_current_a": float(current[time >= reach].min())}


def figures(runs, params):
    """Figures of the loop runs (crystal -> read_events dict with its trace), start-up from the 60 ohm one."""
    _, tables = check(params)
    out = {}
    step_s = 1e-3 * STEP_MS
    first = runs[min(runs, key=lambda r1: abs(r1 - 60.0))]
    if first["rises"]:
        out["model_startup_ms"] = 1e3 * first["rises"][0]
    frequency = loop_figures(first, step_s)["frequency_hz"]
    out["model_freq_hz"] = frequency
    out["model_f_err_ppm"] = 1e6 * (frequency / rated_frequency(params) - 1)
    rings, least = [], []
    for r1, run in sorted(runs.items(), reverse=True):
        suffix = "" if r1 == 60.0 else f"_{r1:g}"
        loop = loop_figures(run, step_s)
        out[f"model_xi_peak_mv{suffix}"] = 1e3 * loop["settled_v"]
        out[f"model_vctrl_v{suffix}"] = loop["vctrl_v"]
        out[f"model_current_ua{suffix}"] = 1e6 * loop["current_a"]
        out[f"model_ring_start_{r1:g}_pct"] = loop["ring_start_pct"]
        out[f"model_ring_step_{r1:g}_pct"] = loop["ring_step_pct"]
        out[f"model_least_current_{r1:g}_ua"] = 1e6 * loop["least_current_a"]
        rings += [loop["ring_start_pct"], loop["ring_step_pct"]]
        least.append(loop["least_current_a"])
    out["model_ring_pct"] = worst(rings)
    floor = float(tables["mirror"][1][-1])
    out["model_least_current_ua"] = 1e6 * min(least)
    out["model_current_floor_ua"] = 1e6 * floor
    out["model_current_floor_ratio"] = min(least) / floor if floor > 0 else math.inf
    return out


def worst(values):
    return max(values)


def settled_state(params, run, amplitude_share=1.0):
    """State of a loop run before its step, with the levels and motional current for a transistor bench.

    amplitude_share moves XI's amplitude off the settled one at the same core current, with the
    means and the motional current that go with it.
    """
    loop = loop_figures(run, 1e-3 * STEP_MS)
    amplitude = amplitude_share * loop["settled_v"]
    state = {"amplitude_v": amplitude, "vctrl_v": loop["vctrl_v"], "current_a": loop["current_a"]}
    for name in LEVELS:
        axes = grid(params, name, ("levels", "current_a"), ("levels", "amplitude_v"), ("levels", name))
        state[name] = interpolate(axes, loop["current_a"], amplitude)
    return state


# simulator runs

def loop_runs(command, folder, crystals):
    """Start-up and step run of each crystal, the resistance a quarter higher at STEP_MS."""
    return {r1: simulate(command, folder, f"loop_{r1:g}", r1, False, 1.0, STOP_MS, step_ms=STEP_MS,
                         r1_step_ohm=STEP_SHARE * r1) for r1 in crystals}


def margin_clk_good(command, folder, name, rn_ohm, rn_test, start_scale=1.0, params_file="model_params.txt"):
    return simulate(command, folder, name, 60.0, True, rn_ohm / rn_test, STOP_MS, start_scale,
                    params_file=params_file)["clk_good"]


def margin_threshold(command, folder, rn_test, tag, start_scale=1.0, params_file="model_params.txt"):
    """Test-mode Rn in ohm above which clk_good is high 10 ms after a start with TM high."""
    low, high = WEAK_RN_OHM, GOOD_RN_OHM
    if margin_clk_good(command, folder, f"threshold_{tag}_high", high, rn_test, start_scale, params_file) != 1:
        raise ModelError(f"margin screen ({tag}): a {high:g} ohm die fails, no threshold below it")
    if margin_clk_good(command, folder, f"threshold_{tag}_low", low, rn_test, start_scale, params_file) != 0:
        raise ModelError(f"margin screen ({tag}): a {low:g} ohm die passes, no threshold above it")
    for k in range(THRESHOLD_STEPS):
        middle = (low + high) / 2
        if margin_clk_good(command, folder, f"threshold_{tag}_{k}", middle, rn_test, start_scale, params_file):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def margin_figures(params, command, folder):
    """The screen's two dies, its threshold and the threshold's shift with the buffer and the start."""
    rn_test = test_mode_rn(params)
    out = {"margin_good_clk_good": margin_clk_good(command, folder, "margin_good", GOOD_RN_OHM, rn_test),
           "margin_weak_clk_good": margin_clk_good(command, folder, "margin_weak", WEAK_RN_OHM, rn_test)}
    # a screen that passes no die or every die has no threshold, which is reported, not raised,
    # so that the rows above keep their figures
    try:
        threshold = margin_threshold(command, folder, rn_test, "nominal")
        changed = json.loads(json.dumps(params))
        changed["buffer"]["amplitude_min_v"] *= AMPLITUDE_MIN_FACTOR
        (folder / "model_params_buffer.txt").write_text(parameter_text(changed))
        buffer = margin_threshold(command, folder, rn_test, "buffer", params_file="model_params_buffer.txt")
        start = margin_threshold(command, folder, rn_test, "start", start_scale=START_FACTOR)
    except ModelError as error:
        print(f"no margin threshold: {error}")
        return out
    out["margin_threshold_ohm"] = threshold
    out["margin_resolution_ohm"] = (GOOD_RN_OHM - WEAK_RN_OHM) / 2 ** (THRESHOLD_STEPS + 1)
    out["margin_amplitude_min_mv"] = 1e3 * params["buffer"]["amplitude_min_v"]
    out["margin_per_buffer_doubling_ohm"] = buffer - threshold
    out["margin_per_start_decade_ohm"] = start - threshold
    return out


def run(params, folder, crystals=CRYSTALS, margin=False, simulator=SIMULATOR):
    """Compile and run the model in folder; its figures and the runs by crystal.

    model_startup_ms is left out if clk_good never rose.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_params.txt").write_text(parameter_text(params))
    command = build(folder, simulator)
    runs = loop_runs(command, folder, crystals)
    out = figures(runs, params)
    if margin:
        out.update(margin_figures(params, command, folder))
    return out, runs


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
    out, _ = run(params, options.out, margin=True, simulator=options.simulator)
    return 0 if report(out) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        sys.exit(f"model: {error}")
