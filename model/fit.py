"""Parameters of the xo26 model from block simulations at one corner."""

import json
import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CRYSTAL = {"l1_h": 9.4e-3, "c1_f": 4e-15, "c0_f": 2e-12}
FREQUENCY = 25.9605e6
WORKERS = 3

CORE_CURRENTS_UA = [15, 20, 35, 50, 75, 100, 150, 200, 250, 300, 350]
COMPRESSION_CURRENT_UA = 200
MOTIONAL_MA = [0.015, 0.15, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8]
DETECTOR_AMPLITUDES_MV = [0, 100, 200, 300, 350, 400, 450, 500, 600, 700]
BUFFER_AMPLITUDES_MV = [1, 2, 3, 5, 7, 10, 15, 20]
XO_LEVEL_V = 0.8
OTA_VCTRL_V = 0.75
STEP_V = -0.02
JUDGED_FROM_S = 18e-6
SETTLING_RUN = 5


class FitError(Exception):
    pass


def ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", log):
        raise FitError(f"ngspice failed, see {folder / name}.log")
    return log


def rows(log, tag, count):
    """Numbers of every 'tag ...' line echoed by a deck."""
    found = []
    for line in log.splitlines():
        if line.startswith(tag + " "):
            try:
                found.append([float(v) for v in line.split()[1:]])
            except ValueError:
                raise FitError(f"garbled line: {line}")
    if len(found) != count:
        raise FitError(f"{len(found)} '{tag}' lines, expected {count}")
    return np.array(found)


def wrdata(path, columns):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != columns or len(data) < 5:
        raise FitError(f"{path}: expected {columns} columns of data")
    return data


def head(header, netlist, title):
    return f"""{title}
.include "{header}"
.include "{netlist}"
"""


# the core with its level-shift sink, the board and the crystal's c0
CORE_LOAD = """ils ils 0 dc 10u
xdut xi xo ils 0 xo_core
cxi xi 0 2p
cxo xo 0 2p
cpins xi xo 1p
c0 xi xo 2p
"""


# core: small-signal rn, load and dc levels against current
def core_deck(header, netlist, vdd):
    currents = " ".join(str(i) for i in CORE_CURRENTS_UA)
    return head(header, netlist, "model fit: xo_core rn against core current") + f"""
.param icore=300u
ib 0 xo dc {{icore}}
{CORE_LOAD}iprobe xo xi dc 0 ac 1

.control
foreach i {currents}
  alterparam icore = {{$i}}u
  reset
  op
  let xi_dc = v(xi)
  let xo_dc = v(xo)
  echo "level $i $&xi_dc $&xo_dc"
  ac lin 1 {FREQUENCY} {FREQUENCY}
  let rn = -real(v(xi) - v(xo))
  let ctot = -1 / (2 * pi * {FREQUENCY} * imag(v(xi) - v(xo)))
  echo "core $i $&rn $&ctot"
  destroy all
end
.endc
.end
"""


# core: large-signal rn and xi mean against amplitude, motional arm as a sine current
def compression_deck(header, netlist, vdd, motional_ma, name):
    period = 1 / FREQUENCY
    return head(header, netlist, "model fit: xo_core compression") + f"""
ib 0 xo dc {COMPRESSION_CURRENT_UA}u
{CORE_LOAD}im xo xi dc 0 sin(0 {motional_ma}m {FREQUENCY})

.control
save v(xi) v(xo)
tran {period / 40:.4e} 30u 0 {period / 40:.4e}
set wr_singlescale
wrdata {name}.txt v(xi) v(xo)
.endc
.end
"""


def mean_settling(path):
    """Time for XI's cycle mean to come within 1/e of its final drop after the drive starts."""
    data = wrdata(path, 3)
    period = 1 / FREQUENCY
    count = int(data[-1, 0] / period)
    edges = np.searchsorted(data[:, 0], period * np.arange(count + 1))
    means = np.array([data[a:b, 1].mean() for a, b in zip(edges[:-1], edges[1:])])
    final = means[-20:].mean()
    start = data[0, 1]
    outside = np.nonzero(np.abs(means - final) > abs(start - final) / math.e)[0]
    if abs(start - final) < 1e-3 or len(outside) == 0:
        raise FitError(f"{path}: XI's mean does not settle to a drop")
    return (outside[-1] + 1) * period


def compression_figures(path, motional):
    """XI amplitude, XI mean and the in-phase resistance against the sine current."""
    data = wrdata(path, 3)
    data = data[data[:, 0] >= JUDGED_FROM_S]
    time, xi, xo = data[:, 0], data[:, 1], data[:, 2]
    span = time[-1] - time[0]
    in_phase = 2 * np.trapezoid((xi - xo) * np.sin(2 * math.pi * FREQUENCY * time), time) / span
    return (xi.max() - xi.min()) / 2, np.trapezoid(xi, time) / span, -in_phase / motional


# mirror: core current against vctrl, normal and test mode
def mirror_deck(header, netlist, vdd):
    return head(header, netlist, "model fit: xo_mirror steal characteristic") + f"""
.param tm=0
vdd vdd 0 {vdd}
iref iref 0 10u
rref iref 0 10meg
vtm tm 0 {{tm*{vdd}}}
vctrl vctrl 0 0
vib ib 0 {XO_LEVEL_V}
vils ils 0 0.65
vidb idb 0 0.65
viota iota 0 0.75
vibuf ibuf 0 0.55
xdut iref tm vctrl ib ils idb iota ibuf vdd 0 xo_mirror

.control
set wr_singlescale
dc vctrl 0 1.2 0.02
let ib_normal = i(vib)
wrdata mirror_normal.txt ib_normal
alterparam tm = 1
reset
dc vctrl 0 1.2 0.02
let ib_test = i(vib)
wrdata mirror_test.txt ib_test
.endc
.end
"""


# detector: difference against amplitude, and its response to a step of xi's mean
DETECTOR_SOURCE = """
vdd vdd 0 {vdd}
rsrc sig xi 440
cload xi 0 14p
iidb idb 0 10u
ridb idb 0 10meg
xdut xi vdet vref idb vdd 0 xo_detector
cdet vdet 0 50f
cref vref 0 50f
"""


def detector_deck(header, netlist, vdd, amplitude_mv, name):
    # the source amplitude makes up for the 440 ohm and 14 pF divider
    source = amplitude_mv * 1e-3 * math.sqrt(1 + (2 * math.pi * FREQUENCY * 440 * 14e-12) ** 2)
    return head(header, netlist, "model fit: xo_detector transfer") + DETECTOR_SOURCE.format(vdd=vdd) + f"""
vsig sig 0 dc 0.4 sin(0.4 {source:.5g} {FREQUENCY})

.control
save v(xi) v(vdet) v(vref)
tran 192.3p 3u 2u
meas tran det_avg avg v(vdet) from=2u to=3u
meas tran ref_avg avg v(vref) from=2u to=3u
let diff_avg = det_avg - ref_avg
meas tran xi_max max v(xi) from=2u to=3u
meas tran xi_min min v(xi) from=2u to=3u
let amplitude = (xi_max - xi_min) / 2
echo "detector $&amplitude $&diff_avg $&ref_avg"
.endc
.end
"""


def detector_step_deck(header, netlist, vdd, amplitude_v, step_v):
    source = amplitude_v * math.sqrt(1 + (2 * math.pi * FREQUENCY * 440 * 14e-12) ** 2)
    return head(header, netlist, "model fit: xo_detector step of the xi mean") + DETECTOR_SOURCE.format(vdd=vdd) + f"""
vmean mean 0 pwl(0 0.4 2u 0.4 2.01u {0.4 + step_v})
bsig sig 0 v = v(mean) + {source:.5g} * sin(2 * pi * {FREQUENCY} * time)

.control
save v(vdet) v(vref)
tran 192.3p 4u 1u
linearize
let diff = v(vdet) - v(vref)
set wr_singlescale
wrdata detector_step.txt diff
.endc
.end
"""


def step_response(path, step_v, step_time=2.01e-6):
    """Response of the difference to a mean step, per volt of step, and its decay time.

    The ripple is averaged over one period and the decay time fitted from the peak down to a
    fifth. The gain keeps the response's area, gain times decay time, which is what the loop
    sees far below the high-pass corner.
    """
    data = wrdata(path, 2)
    time, diff = data[:, 0], data[:, 1]
    period = 1 / FREQUENCY
    points = max(1, int(round(period / (time[1] - time[0]))))
    smooth = np.convolve(diff, np.ones(points) / points, mode="same")
    settled = smooth[(time > time[-1] - 20 * period) & (time < time[-1] - period)].mean()
    after = (time > step_time + period) & (time < time[-1] - period)
    excursion = smooth[after] - settled
    when = time[after]
    peak = int(np.argmax(np.abs(excursion)))
    decay = np.abs(excursion[peak:])
    falling = np.nonzero(decay < decay[0] / 5)[0]
    if len(falling) == 0 or when[peak + falling[0]] - step_time > (time[-1] - step_time) / 2:
        raise FitError("the detector's step response does not decay inside the first half of the run")
    span = slice(peak, peak + falling[0])
    slope = np.polyfit(when[span], np.log(decay[: falling[0]]), 1)[0]
    if slope >= 0:
        raise FitError("the detector's step response grows")
    since = (time >= step_time) & (time < time[-1] - period)
    area = np.trapezoid(smooth[since] - settled, time[since])
    return area * -slope / step_v, -1 / slope, settled


# ota: transconductance, current limit, output resistance and range; loop impedance at vctrl
def ota_deck(header, netlist, vdd, vcm):
    return head(header, netlist, "model fit: xo_ota") + f"""
.param vd=0
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vdiff inp cm {{vd}}
ibias ibias 0 10u
rbias ibias 0 10meg
vout vctrl 0 {OTA_VCTRL_V}
xdut inp cm vctrl ibias vdd 0 xo_ota

vdd2 vdd2 0 {vdd}
ibias2 ibias2 0 10u
rbias2 ibias2 0 10meg
vcm2 cm2 0 {vcm}
iprobe 0 vloop dc 0 ac 1
xloop cm2 cm2 vloop ibias2 vdd2 0 xo_ota
cwire vloop 0 10f

.control
set wr_singlescale
dc vdiff -0.1 0.1 0.0005
let iout = i(vout)
wrdata ota_transfer.txt iout
alterparam vd = 0
reset
dc vout 0 {vdd} 0.01
let iout = i(vout)
wrdata ota_range_zero.txt iout
alterparam vd = 0.1
reset
dc vout 0 {vdd} 0.01
let iout = i(vout)
wrdata ota_range_high.txt iout
alterparam vd = -0.1
reset
dc vout 0 {vdd} 0.01
let iout = i(vout)
wrdata ota_range_low.txt iout
alterparam vd = 0
reset
op
let vloop_dc = v(vloop)
echo "loop_dc $&vloop_dc"
ac dec 10 1 100meg
let zr = real(v(vloop))
let zi = imag(v(vloop))
wrdata ota_loop.txt zr zi
.endc
.end
"""


def loop_values(path):
    """c_int, r_z and the vctrl node's own capacitance and resistance from the impedance at vctrl."""
    data = wrdata(path, 3)
    freq, real, imag = data[:, 0], data[:, 1], data[:, 2]
    admittance = 1 / (real + 1j * imag)
    omega = 2 * math.pi * freq
    low, high = 0, int(np.argmin(np.abs(freq - 10e6)))
    c_int = admittance[low].imag / omega[low]
    g_out = admittance[low].real
    # above the zero the integrator branch is r_z alone, beside the node's own capacitance
    conductance = admittance[high].real - g_out
    c_node = admittance[high].imag / omega[high]
    if min(c_int, conductance, c_node, g_out) <= 0:
        raise FitError("the impedance at vctrl does not fit r_z, c_int and the node capacitance")
    return c_int, 1 / conductance, c_node, 1 / g_out


# buffer: smallest amplitude it squares into full swing every cycle
def buffer_deck(header, netlist, vdd, amplitude_mv, name):
    return head(header, netlist, "model fit: xo_buffer smallest amplitude") + f"""
.param amp={amplitude_mv}m
vdd vdd 0 {vdd}
vss vss 0 0
iref 0 ng 10u
.include "{ROOT / 'benches/buffer_drive.spice'}"
xdut xi clk ibuf vdd vss xo_buffer

.control
save v(clk)
tran 38.46p 1.9231u 0.3846u 192.3p
linearize v(clk)
set wr_singlescale
wrdata {name}.txt v(clk)
.endc
.end
"""


def full_swing(path, vdd, cycles=30):
    data = wrdata(path, 2)
    time, clk = data[:, 0], data[:, 1]
    period = 1 / 26e6
    start = time[-1] - cycles * period
    for k in range(cycles):
        piece = clk[(time >= start + k * period) & (time < start + (k + 1) * period)]
        if piece.max() < 0.9 * vdd or piece.min() > 0.1 * vdd:
            return False
    return True


def monotonic(x, y):
    order = np.argsort(x)
    return [float(v) for v in np.asarray(x)[order]], [float(v) for v in np.asarray(y)[order]]


def detector_points(folder):
    return np.array([rows((folder / f"detector_{k}.log").read_text(), "detector", 1)[0]
                     for k in range(len(DETECTOR_AMPLITUDES_MV))])


def simulate(folder, header, netlist, vdd):
    """Every block run, side by side; the detector's step and the OTA follow the detector's balance."""
    jobs = {
        "core": core_deck(header, netlist, vdd),
        "mirror": mirror_deck(header, netlist, vdd),
    }
    for k, motional in enumerate(MOTIONAL_MA):
        jobs[f"compression_{k}"] = compression_deck(header, netlist, vdd, motional, f"compression_{k}")
    for k, amplitude in enumerate(DETECTOR_AMPLITUDES_MV):
        jobs[f"detector_{k}"] = detector_deck(header, netlist, vdd, amplitude, f"detector_{k}")
    for k, amplitude in enumerate(BUFFER_AMPLITUDES_MV):
        jobs[f"buffer_{k}"] = buffer_deck(header, netlist, vdd, amplitude, f"buffer_{k}")
    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(lambda item: ngspice(folder, *item), jobs.items()))

    detector = detector_points(folder)
    balance = float(np.interp(0.0, detector[:, 1], detector[:, 0]))
    later = {"detector_step": detector_step_deck(header, netlist, vdd, balance, STEP_V),
             "ota": ota_deck(header, netlist, vdd, float(detector[:, 2].mean()))}
    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(lambda item: ngspice(folder, *item), later.items()))


def crossing_after(x, y, start, level, rising):
    """First x above start where y passes level."""
    beyond = np.nonzero((x > start) & ((y < level) if rising else (y > level)))[0]
    return float(x[beyond[0]]) if len(beyond) else None


def parameters(folder, vdd, temp, corner):
    folder = Path(folder)

    # core
    log = (folder / "core.log").read_text()
    core = rows(log, "core", len(CORE_CURRENTS_UA))
    levels = rows(log, "level", len(CORE_CURRENTS_UA))
    currents = core[:, 0] * 1e-6
    slope = np.polyfit(np.log(currents[3:]), levels[3:, 1], 1)[0]
    cl = float(np.interp(COMPRESSION_CURRENT_UA, core[:, 0], core[:, 2])) - CRYSTAL["c0_f"]
    # the mean follows a current step within tens of ns through C0 and the pins, but its
    # rectified drop after a step of amplitude settles through R_B, which is the slow state
    tau_mean = mean_settling(folder / f"compression_{SETTLING_RUN}.txt")

    # compression
    points = [compression_figures(folder / f"compression_{k}.txt", m * 1e-3) for k, m in enumerate(MOTIONAL_MA)]
    amplitudes = np.array([p[0] for p in points])
    means = np.array([p[1] for p in points])
    resistances = np.array([p[2] for p in points])
    if np.any(np.diff(amplitudes) <= 0):
        raise FitError("the compression runs' amplitudes do not rise with the drive")
    amplitude_axis = np.concatenate(([0.0], amplitudes))

    # mirror
    normal = wrdata(folder / "mirror_normal.txt", 2)
    test = wrdata(folder / "mirror_test.txt", 2)

    # detector
    detector = detector_points(folder)
    balance = float(np.interp(0.0, detector[:, 1], detector[:, 0]))
    step_gain, step_tau, _ = step_response(folder / "detector_step.txt", STEP_V)

    # ota and loop
    transfer = wrdata(folder / "ota_transfer.txt", 2)
    middle = int(np.argmin(np.abs(transfer[:, 0])))
    gm = (transfer[middle + 2, 1] - transfer[middle - 2, 1]) / (transfer[middle + 2, 0] - transfer[middle - 2, 0])
    current_max = float(np.abs(transfer[[0, -1], 1]).min())
    # the run whose input makes the OTA source current bounds the range above, the other below
    ranges = [wrdata(folder / "ota_range_high.txt", 2), wrdata(folder / "ota_range_low.txt", 2)]
    at_level = [float(np.interp(OTA_VCTRL_V, r[:, 0], r[:, 1])) for r in ranges]
    if at_level[0] * at_level[1] >= 0:
        raise FitError("the OTA's output current does not change sign with its input")
    sourcing, sinking = (0, 1) if at_level[0] > 0 else (1, 0)
    high, low = ranges[sourcing], ranges[sinking]
    vctrl_max = crossing_after(high[:, 0], high[:, 1], OTA_VCTRL_V, at_level[sourcing] / 2, True)
    below = low[::-1]
    vctrl_min = crossing_after(-below[:, 0], below[:, 1], -OTA_VCTRL_V, at_level[sinking] / 2, False)
    c_int, r_z, c_node, r_out = loop_values(folder / "ota_loop.txt")

    # buffer
    squared = [full_swing(folder / f"buffer_{k}.txt", vdd) for k in range(len(BUFFER_AMPLITUDES_MV))]
    if not any(squared):
        raise FitError("the buffer squares none of the amplitudes")
    smallest = BUFFER_AMPLITUDES_MV[squared.index(True)]

    vctrl_axis, normal_current = monotonic(normal[:, 0], normal[:, 1])
    _, test_current = monotonic(test[:, 0], test[:, 1])
    return {
        "corner": corner, "temp_c": temp, "vdd_v": vdd,
        "crystal": dict(CRYSTAL),
        # rn falls to 0 with the current, below the lowest bench current
        "core": {"current_a": [0.0] + [float(v) for v in currents], "rn_ohm": [0.0] + [float(v) for v in core[:, 1]],
                 "cl_f": cl, "c_xi_f": 2 * (cl - 1e-12)},
        "compression": {"amplitude_v": [float(v) for v in amplitude_axis],
                        "factor": [1.0] + [float(v) for v in resistances / resistances[0]]},
        "xi_mean": {"slope_v": float(slope), "tau_s": float(tau_mean),
                    "amplitude_v": [float(v) for v in amplitude_axis],
                    "drop_v": [0.0] + [float(v) for v in means[0] - means]},
        "mirror": {"vctrl_v": vctrl_axis, "current_a": normal_current, "current_test_a": test_current},
        "detector": {"amplitude_v": [float(v) for v in detector[:, 0]], "output_v": [float(v) for v in detector[:, 1]],
                     "step_gain": float(step_gain), "step_tau_s": float(step_tau)},
        "ota": {"gm_s": float(gm), "current_max_a": current_max, "r_out_ohm": float(r_out),
                "vctrl_min_v": 0.0 if vctrl_min is None else -vctrl_min,
                "vctrl_max_v": vdd if vctrl_max is None else vctrl_max},
        "loop": {"r_z_ohm": float(r_z), "c_int_f": float(c_int), "c_vctrl_f": float(c_node)},
        "buffer": {"amplitude_min_v": smallest * 1e-3},
        "fit": {"detector_balance_v": balance, "compression_current_a": COMPRESSION_CURRENT_UA * 1e-6,
                "compression_resistance_ohm": [float(v) for v in resistances]},
    }


def fit(folder, header, netlist, vdd, temp, corner):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    simulate(folder, header, netlist, vdd)
    params = parameters(folder, vdd, temp, corner)
    (folder / "params.json").write_text(json.dumps(params, indent=1))
    return params
