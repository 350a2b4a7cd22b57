# xo26

xo26 is a 26 MHz Pierce crystal oscillator hard macro on SKY130 with 1.8 V devices, the reference
clock of a sub-GHz transceiver. Its main figure is start-up margin: the core shows at least five
times the crystal's worst ESR of 60 Ω as negative resistance at 1.62 V, and keeps it under
mismatch. An amplitude loop then holds XI near 400 mV peak. A test pin (TM) cuts the start-up
current to one third, so that production test can screen every die for margin.

The five analog blocks are hand-written SPICE subcircuits in `xo26/`, sized from gm/Id tables that
`gmid/gmid.py` generates from the PDK's models. The core, the mirror and the detector are drawn by
short klayout.db scripts in `layout/`, and every whole-macro bench simulates their extracted
netlists. A real-number SystemVerilog model in `model/` takes its parameters from block runs at
each corner and covers start-up, the amplitude loop and the margin screen. The self-test in
`logic/` counts CLK edges against the tester's reference clock and raises clk_good, and goes
through the stock OpenROAD flow on sky130_fd_sc_hd (`flow/`). The datasheet is
doc/datasheet.rst.

## Block diagram

```
 VDD ────┬──────────────────┬────────────────────────────────┬────────────┐
         │                  │                                │            │
 IREF ──► mirror ── IB ───► XO ◄── core (M1, Ca, Cb) ──► XI ─┼──► buffer ──► CLK
 TM ────►  │   ▲            │                             │  │       ▲
           │   └── VCTRL ◄─ OTA + R_z + C_int ◄─ VDET, VREF ─ detector + replica
           └── ILS, IDB, IOTA, IBUF bias sinks ─────────────────────┘
```

The core branch of the mirror gives 300 µA at start-up. The detector's peak follower and its replica
differ by the set point, a res_high_po drop whose current tracks the resistor. The OTA integrates
their difference onto C_int and can only steal current from the core branch.

## Results

Every figure below comes from the CI run of `.ci/run` on a clean clone of commit dac726e with an
empty HOME on 8 cores (`signoff run signoff/xo26.toml` and the block configurations), on the
extracted core, mirror and detector and the OTA and buffer schematics, unless marked as the
model's. That run ended SIGNOFF PASS on xo26, xo_core, xo_mirror and xo_detector, with the three
planted faults of xo26 caught, in 36 min 42 s and 229 minutes of CPU.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| negr: negative resistance, start-up (Ω) | ≥ 300 | 440.0 | 360.9 | 438.0 | 518.4 |
| negr_mc: 100 mismatch samples (Ω) | ≥ 180 at slow_hot | | 349.4 to 369.6 | | |
| negr_test: test mode (Ω) | 90 to 270 | 174.5 | 133.7 | 175.2 | 230.0 |
| main_tt, main: clock frequency error (ppm) | ± 50 | +6.6 | −5.2 | −4.1 | +22.3 |
| duty: buffered clock (%) | 45 to 55 | 50.3 | 51.1 | 50.9 | 49.9 |
| amplitude: regulated XI peak (mV) | 300 to 600 | 430.5 | 415.4 | 412.4 | 455.6 |
| idd: supply current, regulated (mA) | ≤ 0.6 at tt | 0.304 | | | |
| bias_startup: settling after the supply ramp (µs) | ≤ 200 | 12.0 | 15.6 | 16.6 | 9.2 |
| pn_floor: phase-noise floor at 1 MHz, estimate from .noise, XI and buffer (dBc/Hz) | ≤ −150, stretch | −155.4 | −154.4 | −157.2 | −156.6 |
| startup: start-up to clk_good from the thermal level (ms, model) | ≤ 3 at slow_hot | 0.65 | 0.80 | 0.73 | 0.58 |
| loop_ring: worst ratio of successive envelope extremes, 15 Ω and 60 Ω (%, model) | ≤ 2 | 0 | 0 | 0 | 0 |
| model_agree: model against transistor amplitude (%) | ≤ 10 | 0.06 | 0.11 | 0.06 | 0.07 |
| flow_drc, flow_setup, flow_hold: routing violations, worst setup and hold slack (ns) | 0, ≥ 0, ≥ 0 | 0, 6.42, 0.099 | | | |

The regulation bench prints the model's start-up time at every corner; the row judges it at
slow_hot. loop_ring reads the worst ratio of successive extremes of the envelope's deviation from
its settled level after the start and after a step of R1, so a loop that rings fails it, where the
earlier reading of the last 2 ms did not (design review, R8).

Rows of the project's own configuration, from the same CI run:

| Row | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| regulation_15: XI peak with a 15 Ω crystal, flat and balanced (mV) | 300 to 600 | 431.8 | 416.7 | 413.5 | 456.6 |
| selftest_transistor: clk_good at the end of the co-simulated transistor run | 1 | 1 | 1 | 1 | 1 |
| model_startup: start-up to clk_good (ms, model bench) | ≤ 3 at slow_hot | | 0.80 | | |
| model_current: least core current after start-up (µA, model) | ≥ 15 | 25.6 | 25.1 | 22.7 | 26.2 |
| model_frequency: model's f_err less the transistors' (ppm) | ± 10 | +0.17 | −0.78 | −1.38 | −1.60 |
| margin_good, margin_weak: clk_good 10 ms after a start with TM high, 110 Ω and 50 Ω dies (model) | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| tm_clock, tm_level: test-mode XI cycles without a full CLK pulse, envelope rate at the preset | 0, ≥ 0 | 0, 0.160 | 0, 0.049 | 0, 0.070 | 0, 0.270 |
| dead_clock: CLK edges from a 600 Ω crystal seeded at 5 mV, 100 µs | 0 | 0 | 0 | 0 | 0 |
| core_floor: core current with the steal device driven from the supply (µA, mirror bench) | 15 to 40 | 25.6 | 24.9 | 22.7 | 26.2 |
| negr_test_mc: 30 samples (Ω) | 90 to 270 | | 129.4 to 137.7 | | 222.9 to 238.5 |
| set_point_mc: detector set point, 30 samples (mV) | 300 to 600 | | 387.3 to 449.0 | | 417.1 to 503.3 |
| duty_mc: buffer duty at 400 mV, 30 samples (%) | 45 to 55 | | | 49.8 to 51.3 | |

The regulated VCTRL is 0.717 V, 0.694 V, 0.758 V and 0.744 V with a 60 Ω crystal and 0.824 V,
0.830 V, 0.878 V and 0.825 V with a 15 Ω one (tt, slow_hot, slow_cold, fast_cold). The model's
frequency error is +6.8, −6.0, −5.5 and +20.7 ppm against the transistors' above. The margin
screen passes a die above 82.3 Ω to 83.3 Ω of test-mode Rn (regulation bench, ± 0.5 Ω); the threshold
moves by 2.8 Ω to 11.3 Ω when the buffer's smallest squared amplitude doubles (fitted at 42.7 mV
to 46.9 mV) and by −3.8 Ω to −4.7 Ω for a start ten times above the thermal level.

Block configurations, each with its own DRC, LVS and rows (`signoff run signoff/CELL.toml`), all
SIGNOFF PASS in the same CI run. The mirror bench gives 297.0, 294.6, 287.2 and 299.1 µA of
start-up core current and 99.0, 98.2, 95.7 and 99.7 µA in test mode.

## Layout

The core, the mirror and the detector are drawn with `klayout.db` by the scripts in `layout/`,
which share one module of the four kit devices (`layout/devices.py`: nfet_01v8 and pfet_01v8 in
fingers, res_high_po segments of 0.35 µm, cap_mim_m3_1 tiles of at most 40 µm). `make layout`
writes build/gds/CELL.gds; GDS is built in CI and never committed. `layout/devtest.py` draws one of
each device, and `signoff run layout/devtest.toml --only drc,lvs` checks the module outside CI.
Each drawn block has a configuration of its own (signoff/xo_core.toml, xo_mirror.toml,
xo_detector.toml) that checks DRC in the KLayout and Magic decks, LVS, capacitance extraction and
one row on the block alone.

| Block | Area (µm²) | Budget (µm²) | Matching | Picture |
|---|---|---|---|---|
| core | 16,718 | 40,000 | M1's 20 fingers in one row in a VSS ring, Ca and Cb tiles placed symmetrically on the XI and XO sides | doc/layout_core.png |
| mirror | 14,287 | 15,000 | 30 core units and 4 masters of two fingers each in a 5 by 7 common-centroid array, groups A, B and C point-symmetric about the core master, dummies on every edge, cascodes and sinks in rows of their own, the steal device over its resistor and the floor sink beside the branch diode | doc/layout_mirror.png |
| detector | 8,999 | 20,000 | detector and replica followers ABBA between dummies, set-point and gate resistors ABBA, hold and filter capacitors side by side | doc/layout_detector.png |

Magic extracts every finger as a device of its own, so the extracted netlists are larger than the
schematics, and a regulation run takes about twice as long on them.

## Use

    make run      # the whole macro at tt: clock and regulation benches, printing their figures
    make test     # what CI runs: gm/Id tables, unit tests, signoff run on every configuration
    make flow     # the self-test through the OpenROAD flow and STA, alone
    make startup  # the whole macro from rest at tt and slow_hot, outside CI
    make startup_15  # from rest on a 15 ohm crystal at fast_cold, outside CI
    make plots    # the datasheet's curves from the last sign-off run and make startup

`make run CORNER=slow_hot` runs another corner; it draws the blocks first, so it works in a fresh
clone. The regulation bench fits the model at its own corner and netlist, presets the loops of a
60 Ω and a 15 Ω crystal at the model's settled states and settles 600 cycles before its 300 judged
ones, on the extracted blocks, on the schematic and at any corner alike, with the self-test run
beside them. `make run` at tt took 14 min 23 s and 30 minutes of CPU in a fresh clone of commit
dac726e with an empty HOME, the layouts and both benches included.
`make gmid` regenerates the committed gm/Id tables and their chart, doc/gmid.png.

The project needs ngspice 45 (with its Icarus bridge for d_cosim), the sky130A PDK under
`$PDK_ROOT`, Icarus Verilog 13, Verilator 5, Yosys, OpenROAD and OpenSTA with
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy and pytest (matplotlib for
`make gmid` and `make plots` only), GNU make and patch, and the sign-off command `signoff`. Sign-off
is `signoff run signoff/xo26.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which CI prints.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, −40 °C to 85 °C |
| XI | analog | crystal pin on the gate of M1 |
| XO | analog | crystal pin on the drain of M1 |
| IREF | input | reference current, 10 µA sunk from the pin |
| TM | input | margin screen when high, start-up core current cut to one third |
| CLK | output | buffered clock, 200 fF load |

The self-test `xo26_selftest` (logic/xo26_selftest.sv) sits beside the macro:

| Pin | Direction | Function |
|---|---|---|
| clk_xo | input | CLK of the macro |
| ref_clk | input | tester reference clock, 1 MHz |
| rst_n | input | asynchronous reset, active low, released in each clock domain through two flops |
| clk_good | output | high after a window of 64 ref_clk cycles with 1,656 to 1,672 rising edges of clk_xo (ref_clk domain) |

## Blocks

| Block | File | Ports | Function |
|---|---|---|---|
| core | xo26/xo_core.spice | XI XO ILS VSS | M1 (280/0.5 µm), R_LS level shift and R_B gate bias, Ca and Cb as MIM tiles |
| mirror | xo26/xo_mirror.spice | IREF TM VCTRL IB ILS IDB IOTA IBUF VDD VSS | low-voltage cascode mirror of 10 µA units, 30 units to the core, steal device (nfet_01v8 over a res_high_po) on VCTRL, a 1 µA floor that the steal device cannot reach, test-mode cut, bias sinks |
| detector | xo26/xo_detector.spice | XI VDET VREF IDB VDD VSS | AC-coupled source-follower peak detector, replica and resistor-tracking set point |
| OTA | xo26/xo_ota.spice | INP INN VCTRL IBIAS VDD VSS | five-transistor OTA, PMOS input, R_z in series with C_int (50 pF), a diode pair across R_z that clips the OTA's step |
| buffer | xo26/xo_buffer.spice | XI CLK IBUF VDD VSS | four cascoded inverter units at 40 µA from IBUF, each device AC-coupled to XI, the NMOS gate biased from a replica unit and the PMOS gate from the IBUF copy line, an amplitude sense that, once the bias has settled, holds CLK low below about 30 mV at XI, inverters to CLK |

xo26/xo26.spice connects them. The crystal (Butterworth-Van Dyke, L1 9.4 mH, C1 4 fF, R1 60 Ω,
C0 2 pF) and the board (1 pF across the pins, 2 pF from each pin to VSS) are bench models in
benches/crystal.spice.

## Modes

At power-up C_int is at 0 V, so the core gets its full 300 µA. The bias settles within 20 µs, the
amplitude grows at (Rn − R1)/(2·L1), and the OTA raises VCTRL until the detector and the replica
balance, near 400 mV at XI. VCTRL then sits near 0.74 V with a 60 Ω crystal and near 0.82 V to
0.88 V with a 15 Ω one. The first overshoot on a low-ESR crystal drives VCTRL to the top of the
steal range for a while, and the floor then leaves the core 23 µA to 26 µA, which holds XI's
mean and keeps every junction off. While the bias comes up (during the supply ramp, just after a
ramp of about 1 µs, or when IREF is applied to a powered macro), CLK can give one or two pulses
(transient runs outside CI on commit 30383dd, no crystal motion, every node from 0 V). After that
the buffer holds CLK low until XI's amplitude passes about 30 mV, so a crystal that cannot start
(too high an ESR, or none) or IREF open gives no clock, and clk_good stays low (row dead_clock,
from the settled bias). A clock switch or a clock-present detector on CLK must therefore not take
one or two pulses for a clock.

With TM high, two of the three groups of core units are cut at their cascode gates, and the loop
winds VCTRL down to 0 V. The oscillation then limits itself with a 60 Ω crystal. The clock_tm
bench starts XI at about 196 mV at slow_hot (the lowest of the four corners), where the envelope
still grows, so the self-limited level lies above that, and the buffer squares XI down to its
threshold of 30 mV to 33 mV (buffer bench, threshold_mv).

The margin screen is a start from rest with TM high. The tester powers the die up with TM already
high and reads clk_good 10 ms later. In the model, a die with 110 Ω of test-mode Rn raises
clk_good at 3.03 ms to 3.17 ms over the four corners and one with 50 Ω never does (rows
margin_good and margin_weak), so the 3 ms start-up figure does not apply in test mode. Raising TM
while the oscillator runs is not a screen: a weak die's amplitude decays only with the crystal's
own time constant, and clk_good stays high for milliseconds.

## Verification

| Bench | Runs | Figures |
|---|---|---|
| benches/negr.sp | AC probe in place of the motional arm, start-up bias, normal and test mode | rn_ohm, rn_test_ohm |
| benches/clock.py | the model fitted at the bench's corner and netlist gives the settled state (VCTRL, hold node, motional current, XI, ILS and XO means); XI starts 0.5 % below the model's level, 30 cycles lead into 100 judged on the crystal at 1,000 points a cycle | xi_peak_mv, xi_rate_share, f_err_ppm and duty_pct (the last two only while sustained), model_f_err_ppm, model_f_diff_ppm |
| benches/regulation.py | one fit, then a closed-loop run for each crystal (60 Ω and 15 Ω) at 50 points a cycle from the model's settled state at the bench's corner and netlist, with the detector balanced from a rest run, 600 cycles to settle and 300 judged; the model with its margin screen beside them | xi_peak_mv and xi_peak_mv_15 (only when flat and balanced), idd_ma, vctrl_v, ota_balance_mv, vds_crest_mv and the same with _15, model_startup_ms, model_ring_pct, model_least_current_ua, margin_good_clk_good, margin_weak_clk_good, margin_threshold_ohm, model_err_pct |
| model/fit.py (inside the model, regulation and clock benches) | block runs: the core's Rn and load on a grid of currents and amplitudes from in-phase transient runs with the detector and buffer on XI, XI's mean against amplitude, the mirror's current against VCTRL in both modes, the detector's transfer and its steps both ways, the OTA's gm, range, zero-current level and loop impedance, the buffer's smallest squared amplitude | model parameters (params.json in the run folder) |
| benches/model_bench.py (bench model, slow_hot only) | the model in Verilator from the thermal level: 10 ms with 60 Ω and 15 Ω crystals, a step of R1 after the start, the self-test in the loop; the regulation bench runs the same model, with the margin screen (TM high, dies of 110 Ω and 50 Ω test-mode Rn and a search for the threshold) | model_startup_ms, model_ring_pct, model_least_current_ua |
| selftest run (inside the regulation bench) | the 60 Ω loop from the same state, 560 cycles at 50 points a cycle, with the self-test RTL on CLK through d_cosim and ref_clk at 8 MHz (band scaled to 207 to 209 counts) | selftest_clk_good |
| benches/dead_crystal.sp | a 600 Ω crystal with XI seeded at about 5 mV, 100 µs | clk_edges |
| benches/powerup.sp | 10 µs supply ramp, motional arm damped to 2 kΩ | settle_us |
| benches/startup.sp (make startup, outside CI) | the whole macro from a 2.5 mV seed at 60 points a cycle for 0.75 ms, tt and slow_hot; results against the model in doc/startup.rst | t_target_us, peak_mv, settled_mv, overshoot_pct, growth_tau_us |
| benches/startup_15.sp (make startup_15, outside CI) | the whole macro on a 15 Ω crystal from a 1.55 mV seed at fast_cold, 0.7 ms, with a probe in the core current; results in doc/startup_15.rst | lowest XI and XO, least core current after the first peak, overshoot, settling time |
| logic/selftest.py | tb_selftest (17 cases on behavioural clocks), tb_model_clock (the model's clock from rest, good and weak die) and the reset test, in Icarus | failures, unknown_outputs |
| flow/flow.py | the stock OpenROAD flow on sky130hd with slow and fast corners, then OpenSTA on the routed netlist and SPEF at slow and fast Liberty with a 5 % derate | violations, setup_slack_ns, hold_slack_ns |
| benches/noise.sp | .noise at the start-up operating point, an estimate, XI and the buffer's input-referred noise | pn_floor_dbc, xi_floor_dbc, buffer_floor_dbc |
| benches/clock_tm.sp | test mode at the self-limited level, 300 cycles to settle and 300 judged at 100 points a cycle | tm_missing_pulses, tm_xi_rate_share |
| benches/buffer_duty.sp | the buffer alone at 400 mV, for mismatch samples | duty_pct |
| benches/detector.sp | the detector alone: DC output against amplitude, loop margins at rest | a_set_mv, bias_pm_deg, diode_pm_deg |
| benches/detector_set.sp | the detector alone at 300 mV to 600 mV only, for mismatch samples | a_set_mv |
| benches/core_rn.sp | the core alone at its start-up bias from ideal sources | rn_ohm |
| benches/mirror_ib.sp | the mirror alone, IB held at 1.1 V, TM low and high | ib_ua, ib_test_ua |
| benches/mirror.sp | the mirror alone, IB swept, the steal device driven from the supply | ib_floor_ua |

The measurements inside the block decks have known-answer tests on stand-in blocks of known
behaviour (tests/test_block_decks.py). The other block benches (buffer, ota, core) are listed in the configuration and run with
`signoff sim signoff/xo26.toml BENCH --corner CORNER`. benches/crossings.toml holds five further
corners that the supply, temperature and process ranges allow, for the same benches outside CI.
Every whole-macro bench and each block's bench has run at all five on the present design, with
no row missed (doc/design_review.rst, Crossings).
The design review and its runs are in doc/design_review.rst, and each design failure met so far
has a note in doc/failures/.
