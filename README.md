# xo26

xo26 is a 26 MHz Pierce crystal oscillator hard macro on SKY130 with 1.8 V devices, the reference
clock of a sub-GHz transceiver. Its main figure is start-up margin: the core shows at least five
times the crystal's worst ESR of 60 Ω as negative resistance at 1.62 V, and keeps it under
mismatch. An amplitude loop then holds XI near 400 mV peak. A test pin (TM) cuts the start-up
current to one third, so that production test can screen every die for margin.

The five analog blocks are hand-written SPICE subcircuits in `xo26/`, sized from gm/Id tables that
`gmid/gmid.py` generates from the PDK's models. The core, the mirror and the detector are drawn by
short klayout.db scripts in `layout/`, and every whole-macro bench simulates their extracted
netlists. The real-number model, the self-test logic that raises clk_good and the datasheet are
not built yet (see signoff/pending).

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

Figures from the schematic at the four corners of the specification, made by
`signoff sim signoff/xo26.toml BENCH --corner CORNER`; the same benches run in CI under
`signoff run signoff/xo26.toml`. A run of `.ci/run` on a fresh clone gave the same figures (its
spec/table.md) and ended in SIGNOFF OPEN. No figure is from an extracted layout or from
the model yet.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|---|
| negr: negative resistance, start-up (Ω) | ≥ 300 | 465.2 | 376.7 | 461.3 | 539.7 | met on the schematic, layout not drawn |
| negr_mc: lowest of 100 mismatch samples (Ω) | ≥ 180 at slow_hot | | 366.9 | | | met on the schematic, layout not drawn |
| negr_test: test mode (Ω) | 90 to 270 | 189.2 | 145.2 | 190.8 | 248.5 | met |
| main_tt, main: clock frequency error (ppm) | ± 50 | +10.4 | −5.8 | +0.2 | +29.2 | met |
| duty: buffered clock (%) | 45 to 55 | 50.1 | 51.0 | 47.6 | 49.1 | met |
| amplitude: regulated XI peak (mV) | 300 to 600 | 408.8 | 396.9 | 393.7 | 430.9 | met |
| idd: supply current, regulated (mA) | ≤ 0.6 at tt | 0.242 | | | | met |
| bias_startup: settling after the supply ramp (µs) | ≤ 200 | 12.0 | 16.3 | 17.3 | 9.1 | met |
| pn_floor: phase-noise floor at 1 MHz, estimate from .noise (dBc/Hz) | ≤ −150, stretch | −170.9 | −172.2 | −172.8 | −170.2 | met, an estimate |
| tm_clock: test-mode XI cycles without a full CLK pulse | 0 | 0 | 0 | 0 | 0 | met |
| startup, loop_ring, model_agree (model) | | | | | | not built |
| logic_bench, logic_reset, flow_drc, flow_setup, flow_hold (self-test logic) | | | | | | not built |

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
| mirror | 12,838 | 15,000 | 30 core units and 4 masters of two fingers each in a 5 by 7 common-centroid array, groups A, B and C point-symmetric about the core master, dummies on every edge, cascodes and sinks in rows of their own | doc/layout_mirror.png |
| detector | 8,999 | 20,000 | detector and replica followers ABBA between dummies, set-point and gate resistors ABBA, hold and filter capacitors side by side | doc/layout_detector.png |

Magic extracts every finger as a device of its own, so the extracted netlists are larger than the
schematics, and a regulation run takes about twice as long on them.

## Use

    make run     # the whole macro at tt: clock and regulation benches, printing their figures
    make test    # what CI runs: gm/Id tables, unit tests, signoff run on every configuration

`make run CORNER=slow_hot` runs another corner. A regulation run takes about 8 minutes of one core.
`make gmid` regenerates the committed gm/Id tables and their chart, doc/gmid.png.

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest
(matplotlib for `make gmid` only), GNU make and patch, and the sign-off command `signoff`. Sign-off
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

## Blocks

| Block | File | Ports | Function |
|---|---|---|---|
| core | xo26/xo_core.spice | XI XO ILS VSS | M1 (280/0.5 µm), R_LS level shift and R_B gate bias, Ca and Cb as MIM tiles |
| mirror | xo26/xo_mirror.spice | IREF TM VCTRL IB ILS IDB IOTA IBUF VDD VSS | low-voltage cascode mirror of 10 µA units, 30 units to the core, low-threshold steal device on VCTRL, test-mode cut, bias sinks |
| detector | xo26/xo_detector.spice | XI VDET VREF IDB VDD VSS | AC-coupled source-follower peak detector, replica and resistor-tracking set point |
| OTA | xo26/xo_ota.spice | INP INN VCTRL IBIAS VDD VSS | five-transistor OTA, PMOS input, R_z in series with C_int (20 pF) |
| buffer | xo26/xo_buffer.spice | XI CLK IBUF VDD VSS | AC-coupled cascoded NMOS stage starved at 40 µA from IBUF, gate biased from a replica, three inverters to CLK |

xo26/xo26.spice connects them. The crystal (Butterworth-Van Dyke, L1 9.4 mH, C1 4 fF, R1 60 Ω,
C0 2 pF) and the board (1 pF across the pins, 2 pF from each pin to VSS) are bench models in
benches/crystal.spice.

## Modes

At power-up C_int is at 0 V, so the core gets its full 300 µA. The bias settles within 20 µs, the
amplitude grows at (Rn − R1)/(2·L1), and the OTA raises VCTRL until the detector and the replica
balance, near 400 mV at XI. VCTRL then sits near 0.75 V with a 60 Ω crystal and near 0.85 V
with a 15 Ω one.

With TM high, two of the three groups of core units are cut at their cascode gates, and the loop
winds VCTRL down to 0 V. The oscillation then limits itself with a 60 Ω crystal. The clock_tm
bench starts XI at about 196 mV at slow_hot (the lowest of the four corners), where the envelope
still grows, so the self-limited level lies above that, and the buffer bench squares XI down to
70 mV.

The margin screen is a start from rest with TM high. The tester powers the die up with TM already
high and reads clk_good 10 ms later. By hand estimate, a good die at the budgeted 110 Ω of
test-mode margin needs about 4.8 ms to reach clk_good and one at 90 Ω about 8 ms, so the 3 ms
start-up figure does not apply in test mode. The model bench that will check this sequence is not
built yet. Raising TM while the oscillator runs is not a screen: a weak die's amplitude
decays only with the crystal's own time constant, and clk_good stays high for milliseconds.

## Verification

| Bench | Runs | Figures |
|---|---|---|
| benches/negr.sp | AC probe in place of the motional arm, start-up bias, normal and test mode | rn_ohm, rn_test_ohm |
| benches/clock.sp | 17 µs on the crystal at 1,000 points a cycle, VCTRL, hold node and motional current preset near the regulated point, judged after 150 cycles | xi_peak_mv, xi_rate_share, f_err_ppm, duty_pct (the last two only while sustained) |
| benches/regulation.py | one closed-loop run of 4,300 cycles at 100 points a cycle, judged over the last 300 | xi_peak_mv (only when flat and balanced), idd_ma, vctrl_v, ota_balance_mv, vds_crest_mv |
| regulation_15 (the same script) | a 15 Ω crystal, 5,300 cycles from a VCTRL preset of 0.86 V | as regulation |
| benches/powerup.sp | 10 µs supply ramp, motional arm damped to 2 kΩ | settle_us |
| benches/noise.sp | .noise at the start-up operating point, an estimate, XI and the buffer's input-referred noise | pn_floor_dbc, xi_floor_dbc, buffer_floor_dbc |
| benches/clock_tm.sp | test mode at the self-limited level | tm_missing_pulses, tm_xi_rate_share |
| benches/buffer_duty.sp | the buffer alone at 400 mV, for mismatch samples | duty_pct |
| benches/detector.sp | the detector alone: DC output against amplitude, loop margins at rest | a_set_mv, bias_pm_deg, diode_pm_deg |
| benches/core_rn.sp | the core alone at its start-up bias from ideal sources | rn_ohm |
| benches/mirror_ib.sp | the mirror alone, IB held at 1.1 V, TM low and high | ib_ua, ib_test_ua |

The other block benches (buffer, ota, core, mirror) are listed in the configuration and run with
`signoff sim signoff/xo26.toml BENCH --corner CORNER`. benches/crossings.toml holds five further
corners that the supply, temperature and process ranges allow, for the same benches outside CI.
The design review and its runs are in doc/design_review.rst, and each design failure met so far
has a note in doc/failures/.
