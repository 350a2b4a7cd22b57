# xo26

xo26 is a 26 MHz Pierce crystal oscillator hard macro on SKY130 with 1.8 V devices, the reference
clock of a sub-GHz transceiver. Its main figure is start-up margin: the core shows at least five
times the crystal's worst ESR of 60 Ω as negative resistance at 1.62 V, and keeps it under
mismatch. An amplitude loop then holds XI near 400 mV peak. A test pin (TM) cuts the start-up
current to one third, so that production test can screen every die for margin.

The five analog blocks are hand-written SPICE subcircuits in `xo26/`, sized from gm/Id tables that
`gmid/gmid.py` generates from the PDK's models. The real-number model, the self-test logic that
raises clk_good, the layout and the datasheet are not built yet (see signoff/pending).

## Block diagram

```
 VDD ────┬──────────────────┬────────────────────────────────┬────────────┐
         │                  │                                │            │
 IREF ──► mirror ── IB ───► XO ◄── core (M1, Ca, Cb) ──► XI ─┼──► buffer ──► CLK
 TM ────►  │   ▲            │                             │  │
           │   └── VCTRL ◄─ OTA + R_z + C_int ◄─ VDET, VREF ─ detector + replica
           └── ILS, IDB, IOTA bias sinks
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
| mirror | xo26/xo_mirror.spice | IREF TM VCTRL IB ILS IDB IOTA VDD VSS | low-voltage cascode mirror of 10 µA units, 30 units to the core, steal device on VCTRL, test-mode cut |
| detector | xo26/xo_detector.spice | XI VDET VREF IDB VDD VSS | AC-coupled source-follower peak detector, replica and resistor-tracking set point |
| OTA | xo26/xo_ota.spice | INP INN VCTRL IBIAS VDD VSS | five-transistor OTA, PMOS input, R_z in series with C_int (20 pF) |
| buffer | xo26/xo_buffer.spice | XI CLK VDD VSS | AC-coupled self-biased inverter and two drive stages |

xo26/xo26.spice connects them. The crystal (Butterworth-Van Dyke, L1 9.4 mH, C1 4 fF, R1 60 Ω,
C0 2 pF) and the board (1 pF across the pins, 2 pF from each pin to VSS) are bench models in
benches/crystal.spice.

## Modes

At power-up C_int is at 0 V, so the core gets its full 300 µA. The bias settles within 20 µs, the
amplitude grows at (Rn − R1)/(2·L1), and the OTA raises VCTRL until the detector and the replica
balance, near 400 mV at XI.

With TM high, two of the three groups of core units are cut at their cascode gates, and the loop
winds VCTRL down to 0 V. The oscillation then limits itself with a 60 Ω crystal. The clock_tm
bench starts XI at 216 mV to 247 mV over the corners, where the envelope still grows, so the
self-limited level lies above that, and the buffer bench squares XI down to 70 mV.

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
| benches/clock.sp | 12 µs on the crystal at 1,000 points a cycle, motional current preset | f_err_ppm, duty_pct (only while sustained) |
| benches/regulation.py | one closed-loop run of 4,300 cycles at 200 points a cycle, judged over the last 300 | xi_peak_mv (only when flat and balanced), idd_ma, vctrl_v, ota_balance_mv |
| benches/powerup.sp | 10 µs supply ramp, motional arm damped to 2 kΩ | settle_us |
| benches/noise.sp | .noise at the start-up operating point, an estimate | pn_floor_dbc |
| benches/clock_tm.sp | test mode at the self-limited level | tm_missing_pulses, tm_xi_rate_share |

Block benches (buffer, ota, detector, core, mirror) are listed in the configuration and run with
`signoff sim signoff/xo26.toml BENCH --corner CORNER`. benches/crossings.toml holds five further
corners that the supply, temperature and process ranges allow, for the same benches outside CI. The design review and its runs are in
doc/design_review.rst, and each design failure met so far has a note in doc/failures/.
