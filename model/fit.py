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
GRID_CURRENTS_UA = [25, 50, 100, 150, 220, 320]
GRID_MOTIONAL_MA = [0.03, 0.3, 0.6, 0.9, 1.2, 1.35, 1.5, 1.8]
GRID_AMPLITUDES_V = [0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.45, 0.5, 0.6]
LOADED_CURRENT_UA = 150
LOADED_MOTIONAL_MA = [0.03, 0.6, 1.2, 1.8]
DETECTOR_AMPLITUDES_MV = [0, 100, 200, 300, 350, 400, 450, 500, 600, 700]
BUFFER_LOWEST_MV = 0.5
BUFFER_HIGHEST_MV = 200.0
BUFFER_STEPS = 7
XO_LEVEL_V = 0.8
OTA_VCTRL_V = 0.75
STEP_V = -0.02
AMPLITUDE_STEP_V = 0.02

# in-phase runs: 20 kohm from XI to ILS settles XI's mean within about 1.2 us, then opens, and
# everything is read over the whole cycles after it
POINTS_PER_CYCLE = 40
SETTLE_S = 1.8e-6
JUDGED_FROM_S = 2.0e-6
RUN_S = 4.5e-6
FAST_OHM = 20e3
MEAN_SETTLED_V = 1e-3
MEAN_RUN_S = 30e-6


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
    """Rows of a wrdata file, with or without its line of vector names."""
    with open(path) as handle:
        first = handle.readline().split()
    try:
        [float(value) for value in first]
        skip = 0
    except ValueError:
        skip = 1
    data = np.loadtxt(path, skiprows=skip, ndmin=2)
    if data.ndim != 2 or data.shape[1] != columns or len(data) < 5:
        raise FitError(f"{path}: expected {columns} columns of data")
    return data


def head(header, netlist, title):
    return f"""{title}
.include "{header}"
.include "{netlist}"
.options num_threads=1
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


# core: in-phase resistance, load and levels against current and amplitude, the motional arm as a
# cosine current, so that XI starts at its mean. The current is zero at the operating point,
# which a cosine source of ngspice would carry as a dc current.
FAST_SWITCH = f"""vfast fast 0 pwl(0 1 {SETTLE_S:.4e} 1 {SETTLE_S + 10e-9:.4e} 0)
sfast xi ils fast 0 fastswitch
.model fastswitch sw vt=0.5 vh=0.1 ron={FAST_OHM:g} roff=1e12
"""

# detector and buffer on XI, each with its bias as the mirror gives it (the ibuf sink of
# benches/buffer_drive.spice)
XI_LOADS = """vdd vdd 0 {vdd}
iidb idb 0 10u
ridb idb 0 10meg
xdetector xi vdet vref idb vdd 0 xo_detector
cdet vdet 0 10f
cref vref 0 10f
iref 0 ng 10u
xnm ng ng 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xnc ibuf ng 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xbuffer xi clk ibuf vdd 0 xo_buffer
cclk clk 0 200f
"""


def inphase_deck(header, netlist, vdd, current_ua, motional_ma, name, loaded=False, stop=RUN_S, fast=True):
    """One run a drive level, each written to NAME_K.txt."""
    period = 1 / FREQUENCY
    step = period / POINTS_PER_CYCLE
    loads = XI_LOADS.format(vdd=vdd) if loaded else ""
    runs = "".join(f"""alterparam drive = {m:g}m
reset
save v(xi) v(xo) v(ils)
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata {name}_{k}.txt v(xi) v(xo) v(ils)
destroy all
""" for k, m in enumerate(motional_ma))
    return head(header, netlist, "model fit: xo_core in-phase runs") + f"""
.param drive=0
ib 0 xo dc {current_ua}u
{CORE_LOAD}{loads}{FAST_SWITCH if fast else ""}bim xo xi i = time > 0 ? {{drive}} * cos({2 * math.pi * FREQUENCY:.10g} * time) : 0

.control
set wr_singlescale
{runs}.endc
.end
"""


def mean_settling(path):
    """Time for XI's cycle mean to come within 1/e of its final drop after the drive starts."""
    data = wrdata(path, 4)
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


def whole_cycles(data, start, stop=None):
    """Columns of data resampled on whole cycles from start, and the span."""
    period = 1 / FREQUENCY
    stop = data[-1, 0] if stop is None else stop
    cycles = int((stop - start) / period)
    if cycles < 20:
        raise FitError(f"{cycles} whole cycles from {start} s, at least 20 needed")
    end = start + cycles * period
    grid = np.linspace(start, end, cycles * POINTS_PER_CYCLE + 1)
    return grid, [np.interp(grid, data[:, 0], data[:, k]) for k in range(1, data.shape[1])], end - start


def inphase_figures(path, motional, judged_from=JUDGED_FROM_S):
    """XI amplitude, the means of XI, XO and ILS, the in-phase resistance and the series load.

    The drive is motional*cos(wt) into XI, so the quadrature voltage of a capacitance C is
    -motional/(wC) against the same cosine's phase shifted by 90 degrees. Opening the switch
    kicks ILS and XO together by tens of mV, and they creep back for microseconds while XI's mean
    stays, so ILS is taken on XI (R_B carries no dc current) and XO one drop of the level shift
    above it. A mean that moves by MEAN_SETTLED_V between the halves of the window has not settled.
    """
    data = wrdata(path, 4)
    try:
        grid, (xi, xo, ils), span = whole_cycles(data, judged_from)
    except FitError as error:
        raise FitError(f"{path}: {error}") from None
    phase = 2 * math.pi * FREQUENCY * grid + math.pi / 2
    difference = xi - xo
    in_phase = 2 * np.trapezoid(difference * np.sin(phase), grid) / span
    quadrature = 2 * np.trapezoid(difference * np.cos(phase), grid) / span
    if quadrature >= 0:
        raise FitError(f"{path}: the load is not capacitive")
    xi_mean = np.trapezoid(xi, grid) / span
    half = len(grid) // 2
    return {"amplitude": (xi.max() - xi.min()) / 2, "xi_mean": xi_mean, "ils_mean": xi_mean,
            "xo_mean": xi_mean + np.trapezoid(xo - ils, grid) / span,
            "settled": abs(xi[half:].mean() - xi[:half].mean()) < MEAN_SETTLED_V,
            "resistance": -in_phase / motional, "load": -motional / (2 * math.pi * FREQUENCY * quadrature)}


def resample(points, amplitudes):
    """A run series of one current on the common amplitude axis, the drive among the columns.

    The means come from the runs whose mean settled, straight on beyond the last of them. Deep in
    compression XO's trough reaches the drain junction, and XI's mean then moves for microseconds.
    """
    measured = np.array([p["amplitude"] for p in points])
    if np.any(np.diff(measured) <= 0):
        raise FitError("the in-phase runs' amplitudes do not rise with the drive")
    out = {}
    for key in ("resistance", "load", "drive"):
        out[key] = np.interp(amplitudes, measured, [p[key] for p in points])
    settled = [p for p in points if p.get("settled", True)]
    if len(settled) < 2:
        raise FitError("fewer than two in-phase runs of a current have a settled mean")
    axis = np.array([p["amplitude"] for p in settled])
    for key in ("xi_mean", "xo_mean", "ils_mean"):
        values = np.array([p[key] for p in settled])
        slope = (values[-1] - values[-2]) / (axis[-1] - axis[-2])
        out[key] = np.where(amplitudes > axis[-1], values[-1] + slope * (amplitudes - axis[-1]),
                            np.interp(amplitudes, axis, values))
    return out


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


def detector_swing_deck(header, netlist, vdd, amplitude_v, step_v):
    factor = math.sqrt(1 + (2 * math.pi * FREQUENCY * 440 * 14e-12) ** 2)
    return head(header, netlist, "model fit: xo_detector step of the xi amplitude") + DETECTOR_SOURCE.format(vdd=vdd) + f"""
vamp amp 0 pwl(0 {amplitude_v * factor:.5g} 2u {amplitude_v * factor:.5g} 2.01u {(amplitude_v + step_v) * factor:.5g})
bsig sig 0 v = 0.4 + v(amp) * sin(2 * pi * {FREQUENCY} * time)

.control
save v(vdet) v(vref)
tran 192.3p 4u 1u
linearize
let diff = v(vdet) - v(vref)
set wr_singlescale
wrdata detector_{'up' if step_v > 0 else 'down'}.txt diff
.endc
.end
"""


def smoothed(path):
    """The difference averaged over one period, its time and the settled level before the step."""
    data = wrdata(path, 2)
    time, diff = data[:, 0], data[:, 1]
    period = 1 / FREQUENCY
    points = max(1, int(round(period / (time[1] - time[0]))))
    return time, np.convolve(diff, np.ones(points) / points, mode="same"), period


def follower_response(path, step_time=2.01e-6):
    """Change of the difference after a step of the amplitude, and the time to 63 % of it."""
    time, smooth, period = smoothed(path)
    before = smooth[(time > step_time - 20 * period) & (time < step_time - period)].mean()
    after = smooth[(time > time[-1] - 20 * period) & (time < time[-1] - period)].mean()
    change = after - before
    if abs(change) < 1e-4:
        raise FitError(f"{path}: the detector does not follow the amplitude step")
    moving = (time > step_time) & (time < time[-1] - period)
    share = (smooth[moving] - before) / change
    reached = np.nonzero(share >= 1 - 1 / math.e)[0]
    if len(reached) == 0:
        raise FitError(f"{path}: the detector does not reach 63 % of its step")
    return change, max(float(time[moving][reached[0]] - step_time), period / 4)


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
.param amp={amplitude_mv:.5g}m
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


def buffer_threshold(folder, header, netlist, vdd):
    """Smallest squared amplitude by bisection on a log scale, in mV; its bracket's lower end.

    The buffer must square the highest amplitude and leave the lowest, or the fit fails.
    """
    def squares(amplitude_mv, tag):
        ngspice(folder, f"buffer_{tag}", buffer_deck(header, netlist, vdd, amplitude_mv, f"buffer_{tag}"))
        return full_swing(folder / f"buffer_{tag}.txt", vdd)

    low, high = BUFFER_LOWEST_MV, BUFFER_HIGHEST_MV
    if not squares(high, "high"):
        raise FitError(f"the buffer does not square {high:g} mV")
    if squares(low, "low"):
        return low, 0.0
    for k in range(BUFFER_STEPS):
        middle = math.sqrt(low * high)
        if squares(middle, k):
            high = middle
        else:
            low = middle
    return high, low


def monotonic(x, y):
    order = np.argsort(x)
    return [float(v) for v in np.asarray(x)[order]], [float(v) for v in np.asarray(y)[order]]


def detector_points(folder):
    return np.array([rows((folder / f"detector_{k}.log").read_text(), "detector", 1)[0]
                     for k in range(len(DETECTOR_AMPLITUDES_MV))])


def simulate(folder, header, netlist, vdd):
    """Every block run, three at a time; the detector's steps and the OTA follow the detector's balance.

    Returns the buffer's bracket from buffer_threshold.
    """
    def run(name, text):
        return lambda: ngspice(folder, name, text)

    first = {f"detector_{k}": run(f"detector_{k}", detector_deck(header, netlist, vdd, amplitude, f"detector_{k}"))
             for k, amplitude in enumerate(DETECTOR_AMPLITUDES_MV)}
    first["buffer"] = lambda: buffer_threshold(folder, header, netlist, vdd)
    first["core"] = run("core", core_deck(header, netlist, vdd))
    first["mirror"] = run("mirror", mirror_deck(header, netlist, vdd))
    for k, current in enumerate(GRID_CURRENTS_UA):
        first[f"grid_{k}"] = run(f"grid_{k}", inphase_deck(header, netlist, vdd, current, GRID_MOTIONAL_MA, f"grid_{k}"))
    bracket = parallel(first)["buffer"]

    detector = detector_points(folder)
    balance = float(np.interp(0.0, detector[:, 1], detector[:, 0]))
    second = {
        "mean": run("mean", inphase_deck(header, netlist, vdd, GRID_CURRENTS_UA[-2], [1.2], "mean",
                                         stop=MEAN_RUN_S, fast=False)),
        "detector_step": run("detector_step", detector_step_deck(header, netlist, vdd, balance, STEP_V)),
        "detector_up": run("detector_up", detector_swing_deck(header, netlist, vdd, balance - AMPLITUDE_STEP_V,
                                                              2 * AMPLITUDE_STEP_V)),
        "detector_down": run("detector_down", detector_swing_deck(header, netlist, vdd, balance + AMPLITUDE_STEP_V,
                                                                  -2 * AMPLITUDE_STEP_V)),
        "ota": run("ota", ota_deck(header, netlist, vdd, float(detector[:, 2].mean()))),
    }
    for k, motional in enumerate(LOADED_MOTIONAL_MA):
        second[f"loaded_{k}"] = run(f"loaded_{k}", inphase_deck(header, netlist, vdd, LOADED_CURRENT_UA, [motional],
                                                                f"loaded_{k}", loaded=True))
    parallel(second)
    return bracket


def parallel(jobs):
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def crossing_after(x, y, start, level, rising):
    """First x above start where y passes level."""
    beyond = np.nonzero((x > start) & ((y < level) if rising else (y > level)))[0]
    return float(x[beyond[0]]) if len(beyond) else None


def inphase_row(folder, name, motional_ma):
    row = []
    for k, motional in enumerate(motional_ma):
        point = inphase_figures(folder / f"{name}_{k}.txt", motional * 1e-3)
        point["drive"] = motional * 1e-3
        row.append(point)
    return row


def loaded_correction(folder, core_row):
    """Shift of resistance and load, and drive ratio, that the detector and buffer add at each amplitude.

    Both load XI alone, so in series terms their shift does not depend on the core current, and one
    current's runs serve the whole grid.
    """
    points = [inphase_row(folder, f"loaded_{k}", [motional])[0] for k, motional in enumerate(LOADED_MOTIONAL_MA)]
    amplitudes = np.array([p["amplitude"] for p in points])
    if np.any(np.diff(amplitudes) <= 0):
        raise FitError("the loaded runs' amplitudes do not rise with the drive")
    core_amplitudes = np.array([p["amplitude"] for p in core_row])

    def core(key):
        return np.interp(amplitudes, core_amplitudes, [p[key] for p in core_row])

    shift = {"resistance": np.array([p["resistance"] for p in points]) - core("resistance"),
             "load": np.array([p["load"] for p in points]) - core("load"),
             "drive": np.array([p["drive"] for p in points]) / core("drive")}
    return amplitudes, shift


def grid_parameters(folder):
    """Tables on GRID_CURRENTS_UA by GRID_AMPLITUDES_V, the detector's and buffer's shift added."""
    amplitudes = np.array(GRID_AMPLITUDES_V)
    rows_by_current = [inphase_row(folder, f"grid_{k}", GRID_MOTIONAL_MA) for k in range(len(GRID_CURRENTS_UA))]
    shift_axis, shift = loaded_correction(folder, rows_by_current[GRID_CURRENTS_UA.index(LOADED_CURRENT_UA)])
    table = {key: [] for key in ("resistance", "load", "xi_mean", "xo_mean", "ils_mean", "drive")}
    for row in rows_by_current:
        on_axis = resample(row, amplitudes)
        on_axis["resistance"] = on_axis["resistance"] + np.interp(amplitudes, shift_axis, shift["resistance"])
        on_axis["load"] = on_axis["load"] + np.interp(amplitudes, shift_axis, shift["load"])
        on_axis["drive"] = on_axis["drive"] * np.interp(amplitudes, shift_axis, shift["drive"])
        for key in table:
            table[key].append([float(v) for v in on_axis[key]])
    return table, shift_axis, shift


def parameters(folder, vdd, temp, corner, bracket):
    folder = Path(folder)

    # core: dc levels and the small-signal load of the thermal start
    log = (folder / "core.log").read_text()
    core = rows(log, "core", len(CORE_CURRENTS_UA))
    levels = rows(log, "level", len(CORE_CURRENTS_UA))
    currents = core[:, 0] * 1e-6
    slope = np.polyfit(np.log(currents[3:]), levels[3:, 1], 1)[0]
    cl_start = float(np.interp(300, core[:, 0], core[:, 2])) - CRYSTAL["c0_f"]
    # the mean follows a current step within tens of ns through C0 and the pins, but its
    # rectified drop after a step of amplitude settles through R_B, which is the slow state
    tau_mean = mean_settling(folder / "mean_0.txt")

    # in-phase runs
    table, shift_axis, shift = grid_parameters(folder)
    amplitudes = [0.0] + GRID_AMPLITUDES_V
    grid_currents = [0.0] + [i * 1e-6 for i in GRID_CURRENTS_UA]

    def padded(key, zero_row):
        values = [[row[0]] + row for row in table[key]]
        return [zero_row(values[0])] + values

    rn_grid = padded("resistance", lambda first: [0.0] * len(first))
    load_grid = padded("load", list)
    middle = table["xi_mean"][GRID_CURRENTS_UA.index(LOADED_CURRENT_UA)]
    drop = [0.0] + [float(middle[0] - v) for v in middle]

    # mirror
    normal = wrdata(folder / "mirror_normal.txt", 2)
    test = wrdata(folder / "mirror_test.txt", 2)

    # detector
    detector = detector_points(folder)
    balance = float(np.interp(0.0, detector[:, 1], detector[:, 0]))
    step_gain, step_tau, _ = step_response(folder / "detector_step.txt", STEP_V)
    rise, attack = follower_response(folder / "detector_up.txt")
    fall, droop_time = follower_response(folder / "detector_down.txt")
    if rise <= 0 or fall >= 0:
        raise FitError("the detector's difference does not follow the amplitude's steps in their direction")
    droop = -fall * (1 - 1 / math.e) / droop_time

    # ota and loop
    transfer = wrdata(folder / "ota_transfer.txt", 2)
    middle_point = int(np.argmin(np.abs(transfer[:, 0])))
    gm = ((transfer[middle_point + 2, 1] - transfer[middle_point - 2, 1])
          / (transfer[middle_point + 2, 0] - transfer[middle_point - 2, 0]))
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
    loop_dc = rows((folder / "ota.log").read_text(), "loop_dc", 1)[0, 0]

    vctrl_axis, normal_current = monotonic(normal[:, 0], normal[:, 1])
    _, test_current = monotonic(test[:, 0], test[:, 1])
    smallest, below_smallest = bracket
    return {
        "corner": corner, "temp_c": temp, "vdd_v": vdd,
        "crystal": dict(CRYSTAL),
        "core": {"current_a": [float(v) for v in currents], "rn_ac_ohm": [float(v) for v in core[:, 1]],
                 "c_xi_f": 2 * (cl_start - 1e-12)},
        # in-phase resistance and series load of everything on XI and XO but the crystal's arm, C0
        # included, on current by XI amplitude
        "grid": {"current_a": grid_currents, "amplitude_v": amplitudes, "rn_ohm": rn_grid, "load_f": load_grid},
        "xi_mean": {"slope_v": float(slope), "tau_s": float(tau_mean), "amplitude_v": amplitudes, "drop_v": drop},
        "mirror": {"vctrl_v": vctrl_axis, "current_a": normal_current, "current_test_a": test_current},
        "detector": {"amplitude_v": [float(v) for v in detector[:, 0]], "output_v": [float(v) for v in detector[:, 1]],
                     "step_gain": float(step_gain), "step_tau_s": float(step_tau),
                     "attack_s": float(attack), "droop_v_per_s": float(droop)},
        "ota": {"gm_s": float(gm), "current_max_a": current_max, "r_out_ohm": float(r_out), "loop_dc_v": float(loop_dc),
                "vctrl_min_v": 0.0 if vctrl_min is None else -vctrl_min,
                "vctrl_max_v": vdd if vctrl_max is None else vctrl_max},
        "loop": {"r_z_ohm": float(r_z), "c_int_f": float(c_int), "c_vctrl_f": float(c_node)},
        "buffer": {"amplitude_min_v": smallest * 1e-3, "amplitude_squared_below_v": below_smallest * 1e-3},
        # levels of the same runs on GRID_CURRENTS_UA, for the transistor benches' initial state
        "levels": {"current_a": grid_currents[1:], "amplitude_v": GRID_AMPLITUDES_V,
                   "xi_mean_v": table["xi_mean"], "xo_mean_v": table["xo_mean"], "ils_mean_v": table["ils_mean"],
                   "motional_a": table["drive"]},
        "fit": {"detector_balance_v": balance, "loaded_current_a": LOADED_CURRENT_UA * 1e-6,
                "loaded_amplitude_v": [float(v) for v in shift_axis],
                "loaded_rn_shift_ohm": [float(v) for v in shift["resistance"]],
                "loaded_load_shift_f": [float(v) for v in shift["load"]]},
    }


def fit(folder, header, netlist, vdd, temp, corner):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bracket = simulate(folder, header, netlist, vdd)
    params = parameters(folder, vdd, temp, corner, bracket)
    (folder / "params.json").write_text(json.dumps(params, indent=1))
    return params
