Design review
=============

The plan was reviewed before the first circuit for faults that a concrete case could show. This
table keeps each finding, how the design answers it and the run that covers it. Figures are from
the schematic (transistors with junction areas and estimated wire loads, no layout) and were made by
``signoff sim signoff/xo26.toml BENCH --corner CORNER`` unless another command is named. The four
corners are tt (1.8 V, 27 °C), slow_hot (ss, 1.62 V, 85 °C, high R and C), slow_cold (ss, 1.62 V,
−40 °C, high R and C) and fast_cold (ff, 1.98 V, −40 °C, low R and C).

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - Finding
     - Severity
     - Failing case
     - Fix in the design
     - Covered by, and status
   * - D1
     - serious
     - With R_B taken straight from XO, the gate's DC falls in class C and XO would have to go
       below ground at the XI crest, so M1 enters triode and the amplitude stalls.
     - R_B is fed from the foot of R_LS (46 kΩ at the 10 µA ILS copy), so XO sits about 0.5 V above
       the gate's mean. A 2 pF MIM holds the foot still, and the ILS sink keeps 0.31 V to 0.38 V of
       V_DS against its 0.13 V saturation voltage.
     - regulation bench, vds_crest_mv (lowest XO over the window): 400 mV tt, 490 mV slow_hot,
       516 mV slow_cold, 293 mV fast_cold, above the 150 mV budget. Closed on the schematic.
   * - D2
     - serious
     - Rn spreads about 1.9 times from slow_hot to fast_cold, so a core sized for margin at
       slow_hot breaks the test-mode ceiling of 270 Ω at fast_cold.
     - M1 is 280/0.5 µm in 20 fingers at 300 µA (gm/Id 17 at slow_hot, 22 at fast_cold), with
       Ca and Cb as MIM tiles; test mode cuts two of three groups of ten 10 µA units.
     - negr bench: rn_ohm 465 Ω tt, 377 Ω slow_hot, 461 Ω slow_cold, 540 Ω fast_cold;
       rn_test_ohm 189, 145, 191 and 249 Ω, so the test-mode aim of 250 Ω at fast_cold holds with
       little margin. At five crossings (``signoff sim benches/crossings.toml negr --corner
       CROSSING``) rn_ohm is 377 Ω to 531 Ω and rn_test_ohm 146 Ω to 241 Ω. Met on the schematic;
       the extracted figures wait for the layout.
   * - D3
     - serious
     - The followers sit on the substrate, so the detector gain is about 1/n and a set point sized
       without it regulates near 600 mV to 700 mV.
     - The set point I_set·R_set is sized for the measured gain, and I_set is a V_GS across a
       res_high_po, so the drop tracks the resistor corner.
     - detector bench (DC output against sine amplitude, 0 to 600 mV): set point 406.9 mV tt,
       394.9 mV slow_hot, 392.1 mV slow_cold, 428.3 mV fast_cold; gain 0.720, 0.699, 0.716,
       0.705. At the five crossings the set point is 392.9 mV to 422.5 mV. Closed. With the resistors at
       0.35 µm, the coupling corner at 5.4 MHz and the block drawn, the detector's own
       configuration gives 430.2, 415.4, 412.7 and 455.0 mV on the extracted netlist (CI run).
   * - D4
     - serious
     - The power-up deck held the crystal, so at fast_cold the ramp seeded a growing oscillation
       and a working macro failed the settling row.
     - The powerup deck damps the motional arm with R1 = 2 kΩ and judges XI, XO and the buffer
       input by their mean over whole cycles.
     - bias_startup row: settle_us 11.98 µs tt, 16.26 µs slow_hot, 17.26 µs slow_cold, 9.05 µs
       fast_cold. Closed.
   * - D5
     - serious
     - With the motional current preset, a dead core still rings at the right frequency for
       hundreds of cycles and would pass the clock rows.
     - clock_post.py prints f_err_ppm and duty_pct only when XI's envelope decays at less than
       5 % of R1/(2·L1), which is stricter than the plan's half.
     - planted fault iref_misspelt (IREF misspelt in the top level) must fail main_tt in
       ``signoff run``; tests/test_measure.py checks the decay test on a known ring-down. In the
       CI run of commit f6acb08 the dead core's envelope decayed at 1.02 of R1/(2·L1) from the
       settled-state preset and main_tt failed. Closed.
   * - D6
     - serious
     - With the integrator preset, a flat-envelope search only measures what the core sustains at
       that current, and a detector error shows at half its size.
     - regulation.py runs one closed loop, with the OTA and C_int in circuit from a preset near the
       operating point, and prints xi_peak_mv only when the envelope is flat (within 5 % of
       R1/(2·L1)) and the OTA inputs are within 1 mV.
     - regulation bench: ota_balance_mv 0.30 tt, 0.46 slow_hot, 0.41 slow_cold, 0.34 fast_cold.
       Closed.
   * - D7
     - serious
     - At slow_hot the set point rises with R_set while the needed core current approaches the
       available one, so the loop saturates.
     - Ca ≈ Cb as MIM tiles, the set point tracks the resistor (D3) and the core has 300 µA at
       start-up.
     - regulation bench: xi_peak_mv 408.8 tt, 396.9 slow_hot, 393.7 slow_cold, 430.9 fast_cold;
       vctrl_v 0.873, 0.873, 0.895 and 0.866 V, inside the steal device's range of 0.5 V to
       1.0 V. fast_cold first oscillated around the loop (doc/failures/fast_cold_amplitude_loop.rst).
       Closed on the schematic.
   * - D8
     - minor
     - The plant gain does not depend on R1, so a pure integrator loop has four times less damping
       with a 15 Ω crystal.
     - R_z in series with C_int (2.3 MΩ and 20 pF at tt, 50 µs), and 1 pF on VCTRL.
     - loop_ring row of the model (worse of 15 Ω and 60 Ω, 10 ms from the thermal level,
       parameters fitted from the extracted blocks at each corner), CI run of commit f6acb08:
       0 % at the four corners; regulation_15 and amplitude rows on transistors flat and balanced
       at the four corners. Closed. The model's limits are under L6.
   * - D9
     - minor
     - The frequency budget missed M1's gate accumulation and the trapezoidal error.
     - The clock deck runs at 1,000 points a cycle; Ca is the smaller tile set to allow for the gate.
     - clock bench: f_err_ppm +10.4 tt, −5.8 slow_hot, +0.2 slow_cold, +29.2 fast_cold. Closed.
   * - D10
     - minor
     - Three mirror stages give σ ≈ 3.3 % on the core current, about 8 % down at the lowest of 100
       samples.
     - Every mirror unit is 40/2 µm (80 µm²), each its own instance.
     - negr_mc (100 samples, slow_hot): lowest 366.9 Ω against the 270 Ω budget and the 180 Ω
       row. Met on the schematic.
   * - D11
     - minor
     - An 11-bit counter wraps, so a 58 MHz or 90 MHz clock can read as a good count.
     - The counter saturates at 2,047.
     - logic_bench row (tb_selftest: 79 checks over 17 cases, 58 MHz and 90 MHz among them, and
       tb_model_clock on the model's clock), CI run of commit f6acb08: 0 failures. The planted
       fault selftest_wraps (the counter wraps) fails logic_bench in the same run. Closed.
   * - D12
     - minor
     - A regulation search of several serial runs a corner would take too long for CI.
     - One closed-loop run a crystal and corner, with XI, VCTRL and the hold node preset, at
       50 points a cycle.
     - CI time printed by .ci/run: 8 min 40 s on 8 cores on the first landing, from a fresh clone
       with an empty HOME. With the extracted blocks, the 15 Ω loop and the model the time grew;
       see L7. The model fault sits on the model bench's start-up row at slow_hot, one fit and
       model run.
   * - D13
     - minor
     - MIM plates wider than 40 µm in both directions break rule capm.6.
     - Every MIM is tiled at 40 µm or less.
     - drc of signoff/xo_core.toml, xo_mirror.toml and xo_detector.toml: no error in the KLayout
       and Magic decks in the CI runs named in the README. Closed.
   * - D14
     - minor
     - Arithmetic slips in the plan's start-up budget.
     - Corrected in the plan.
     - startup row of the model, CI run of commit f6acb08: 0.583 ms at slow_hot (0.51 ms tt,
       0.51 ms slow_cold, 0.44 ms fast_cold) from the thermal level of about 0.35 µV. The model
       starts the clock once XI exceeds the buffer's smallest squared amplitude, which the fit
       finds at or below 1 mV, so clk_good rises after the first whole self-test window that
       follows, well before XI reaches its set point. Closed.

Crossings
---------

Every whole-macro bench ran once on the present design (commit d42a6b0, extracted core, mirror and
detector) at the five crossings that the specification's ranges allow, with
``signoff sim benches/crossings.toml BENCH --corner CROSSING``. No bench stopped working and no row
was missed, so no crossing became a row of its own. The clock bench was run again at the five crossings after it
moved to the settled-state presets (commit f6acb08, which starts a crossing 7 % below the
table's amplitude and waits 150 cycles); its column holds those runs, with
XI's envelope growing at 0.72 to 1.00 of R1/(2·L1) in the window. At a crossing the regulation benches start
from the settled state of the table corner of the same process nearest in temperature and settle
for 4,000 cycles.

.. list-table::
   :header-rows: 1

   * - Crossing
     - rn_ohm / rn_test_ohm (Ω)
     - Clock: f_err_ppm, duty_pct
     - XI peak, 60 Ω / 15 Ω (mV)
     - OTA inputs apart, 60 Ω / 15 Ω (mV)
     - tm_missing_pulses
     - settle_us
     - pn_floor_dbc
   * - ff, 1.62 V, 85 °C, typical R and C
     - 406.4 / 155.2
     - +11.2, 51.0
     - 425.0 / 426.1
     - −0.24 / +0.26
     - 0
     - 13.3
     - −151.2
   * - ss, 1.62 V, −40 °C, low R and C
     - 513.0 / 226.5
     - +22.3, 50.7
     - 449.4 / 450.4
     - −0.10 / +0.02
     - 0
     - 10.1
     - −153.6
   * - ff, 1.98 V, −40 °C, high R and C
     - 459.1 / 186.8
     - −4.2, 50.9
     - 421.9 / 422.4
     - −0.01 / +0.12
     - 0
     - 14.3
     - −154.5
   * - ss, 1.62 V, 85 °C, low R and C
     - 438.4 / 173.3
     - +17.8, 50.6
     - 447.9 / 449.1
     - −0.16 / +0.27
     - 0
     - 9.4
     - −150.8
   * - ff, 1.62 V, 85 °C, high R and C
     - 369.8 / 137.9
     - −5.0, 51.1
     - 413.4 / 414.5
     - −0.29 / +0.33
     - 0
     - 16.6
     - −151.5

Every regulation run was flat (envelope rate within 1.1 % of R1/(2·L1)). The smallest crest
headroom, vds_crest_mv, was 163.6 mV with a 60 Ω crystal and 153.7 mV with a 15 Ω one, both at
ss, 1.62 V, 85 °C with low R and C, against the 150 mV of L3. Supply current in regulation was
0.297 mA to 0.327 mA.

Each block's bench ran at the same five crossings on the same commit (the core bench on the
schematic, because its saturation probes name devices inside the mirror). The mirror gave 294.5 µA
to 303.6 µA of core current and 98.2 µA to 101.2 µA in test mode. The detector set its balance at
412.5 mV to 449.2 mV with bias-loop margins of 81.9° to 83.8° and diode-loop margins of 65.3° to
77.5°. The OTA's offset over the regulated VCTRL range stayed within 0.79 mV (ff, 1.62 V, 85 °C,
where its gain is lowest at 41.0 dB), and its tail kept at least 155 mV of margin. The buffer lost
no pulse at 70 mV and gave 49.6 % to 50.8 % duty from 70 mV to 600 mV, idling at 67.7 µA to
72.4 µA. The core's group cascodes kept 108 mV to 508 mV above saturation at the start-up bias.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Answer
     - Covered by, and status
   * - 1
     - The margin screen had no sequence or wait. Raised while running, TM leaves a weak die
       oscillating for milliseconds, because its amplitude decays at only 2·L1/10 Ω. Started from
       rest with TM high, a good die needs 4.8 ms to 8 ms, longer than the 3 ms start-up figure.
     - The screen is defined as a start from rest with TM high and a wait of 10 ms before
       clk_good is read (README, Modes).
     - Rows margin_good and margin_weak of signoff/xo26.toml (model, from rest with TM high,
       clk_good read 10 ms later), CI run of commit f6acb08: a die with 110 Ω of test-mode Rn
       raises clk_good at 3.03 ms to 3.17 ms over the four corners, one with 50 Ω never does.
       Closed.
   * - 2
     - In test mode the oscillation limits itself at an amplitude that hand estimates put near
       90 mV to 120 mV at slow_hot, below the 150 mV of the plan, and no run clocked the buffer
       there.
     - The buffer needed no change. The clock_tm bench runs the macro in test mode with the
       integrator at 0 V and XI preset at 216 mV to 247 mV, where the envelope still grows, so the
       preset lies at or below the self-limited level.
     - rows tm_clock (every XI cycle of 300 gives exactly one CLK pulse from below 10 % to above
       90 % of VDD) and tm_level of signoff/xo26.toml: 0 missing pulses at the four corners. The
       buffer bench at 70 mV: 0 missing pulses, duty 49.9 % to 51.6 %. Fixed.
   * - 3
     - The ILS sink sits at the foot of R_LS, near the gate's mean, and could leave saturation at
       the regulated amplitude while the foot swings with XO.
     - The foot is decoupled by a 2 pF MIM, and the set point tracks the resistor, so slow_hot
       regulates near 400 mV.
     - regulation bench, ils_mean_v: 0.308 V tt, 0.311 V slow_hot, 0.377 V slow_cold, 0.305 V
       fast_cold, against a saturation voltage of about 0.13 V for xnls. Already handled.
   * - 4
     - A sustain test without a stated tolerance passes a core that cannot hold the preset
       amplitude, because even a dead core loses only 3.7 % in 300 cycles.
     - The regulation bench requires an envelope rate within 5 % of R1/(2·L1) and the OTA inputs
       within 1 mV. The clock bench presets the full-current level and reads f and duty only while
       the envelope decays at less than 5 % of R1/(2·L1).
     - regulation and clock benches, with known-answer tests in tests/test_regulation.py and
       tests/test_measure.py. Fixed.

Findings of the review of the landed design
-------------------------------------------

A second review read the landed netlists and benches (L1 to L3) and then the amended plan (L4 to
L7). Figures marked schematic come from ``signoff sim signoff/xo26.toml BENCH --corner CORNER
--schematic``; the extracted figures of the same benches are in the README's results table, from
the CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - Finding
     - Severity
     - Failing case
     - Fix in the design
     - Covered by, and status
   * - L1
     - serious
     - noise.sp read XI alone and printed −170 dBc/Hz to −173 dBc/Hz. The buffer's own noise at
       its self-biased point gave −145.3 dBc/Hz to −150.9 dBc/Hz, and its first inverter ran at
       1.14 µA (slow_cold) to 34.3 µA (fast_cold).
     - The first stage is four NMOS input units with cascodes, starved at 40 µA by PMOS copies of
       the mirror's new IBUF output (a 10 µA sink), so its current no longer follows the trip
       point. The noise bench adds the buffer's input-referred noise, read at the first stage's
       output over the gain from XI, to XI's own.
     - noise bench, pn_floor_dbc (schematic): −152.5 tt, −151.4 slow_hot, −154.3 slow_cold,
       −153.8 fast_cold, of which XI alone gives −170.2 to −172.7. The buffer bench with no signal
       prints idle_ua 71.1, 69.7, 67.5 and 72.6 µA. Met on the schematic, still an estimate from
       .noise.
   * - L2
     - minor
     - The clock bench read f and duty while the envelope grew from 300 mV with the integrator at
       0 V.
     - The clock bench presets VCTRL and the hold node at the regulated level and the motional
       current for about 400 mV, and opens its window after 150 cycles, when XI's mean has
       followed the amplitude. It prints xi_peak_mv and xi_rate_share, and the sustain rule of D5
       stands.
     - clock bench (schematic): xi_peak_mv 414.9 tt, 389.7 slow_hot, 389.3 slow_cold, 444.2
       fast_cold; xi_rate_share +1.18, +0.99, +0.97, +1.92; f_err_ppm −13.8, −3.2, +0.3, −25.4;
       duty_pct 50.6, 51.0, 50.9, 50.5. The envelope still grows slowly in the window. Closed.
       The clock bench now starts from the regulation bench's settled state of its corner and
       judges 100 cycles after 30 (extracted blocks, CI run of commit f6acb08): xi_peak_mv 430.9,
       415.9, 412.9, 455.6; xi_rate_share −0.006, +0.003, −0.008, −0.026; f_err_ppm +4.9, −7.6,
       −7.1, +19.7; duty_pct 50.59, 50.89, 50.75, 50.51. From another corner's state or on the
       schematic it waits 350 cycles before the window.
   * - L3
     - minor
     - At slow_hot in the start-up state the group cascodes kept 24 mV above saturation.
     - R_LS is shortened from 50 µm to 42 µm (about 43 kΩ), which lowers XO at start-up by
       92 mV.
     - core bench (schematic, device probes): cascode margin 372 mV tt, 114 mV slow_hot, 163 mV
       slow_cold, 634 mV fast_cold, and 108 mV to 508 mV at the five crossings. Crest headroom,
       regulation bench vds_crest_mv (schematic): 318 mV tt, 399 mV slow_hot, 430 mV slow_cold,
       220 mV fast_cold; with a 15 Ω crystal 312, 376, 434 and 238 mV. Closed.
   * - L4
     - serious
     - With the first stage's current forced, a plain second inverter no longer trips at the
       first stage's bias, and duty fell to 42 % to 45 %.
     - The first gate is biased through 350 kΩ from a replica of one input unit, and the cascode
       gates have a bias branch of their own, because sharing the replica's node cut duty to
       44 % at 600 mV (doc/failures/buffer_bias_recovery.rst).
     - clock bench duty_pct above; buffer bench duty from 70 mV to 600 mV: 49.1 % to 50.6 % at the
       four corners; the duty_mc row, 30 samples at slow_cold of the buffer_duty bench: 48.2 % to
       50.9 %. Closed.
   * - L5
     - minor
     - The kit's devices show an effective γ near 2 at 27 MHz, so a starved stage at slow_cold
       might stay short of −150 dBc/Hz.
     - The input units have 20 µm² of gate for 1/f noise, and the copies' gates are filtered by
       536 kΩ and about 0.85 pF.
     - noise bench as L1: slow_cold gives −154.3 dBc/Hz on the schematic, so no attempts had to
       be recorded. Met.
   * - L6
     - serious
     - XI's mean closes a second path around the amplitude loop, about four times stronger with a
       15 Ω crystal.
     - At slow_hot a 15 Ω crystal needed the core current below what the steal device left at
       the OTA's highest output, so the steal device became a low-threshold device of the same
       size, and the detector's coupling corner moved from 2.7 MHz to 5.4 MHz
       (doc/failures/steal_range_15_ohm.rst).
     - regulation_15 bench and row (project's own, 300 mV to 600 mV, flat and balanced), extracted
       blocks, CI run of commit d42a6b0: 432.1 mV tt, 417.5 mV slow_hot, 413.7 mV slow_cold,
       456.8 mV fast_cold, OTA inputs within 0.5 mV; at the five crossings 414.5 mV to 450.4 mV
       (Crossings below). Closed on transistors. The model carries XI's mean as a state (slope
       and time constant fitted from the core's runs), the detector's response to a step of that
       mean and the pole on VCTRL, and its loop_ring row reads 0 % with both crystals at the four
       corners (CI run of commit f6acb08), in agreement with the 15 Ω transistor row. In the model
       the path through XI's mean is negative feedback through a high-pass and three real poles,
       so it cannot ring on its own: the limit cycle that the old 0.7 MHz coupling corner gave on
       transistors needed more lag than the model holds (the peak follower's one-sided response
       is not modelled), and loop_ring would not have shown it. The transistor row stays the
       evidence for the 15 Ω loop.
   * - L7
     - minor
     - Long regulation runs approach signoff's 30-minute limit and the CI aim.
     - The regulation bench starts from the settled state of its corner (VCTRL, the hold node, the
       motional current and the means of XI, ILS and XO, from a table for each crystal and
       corner), with the detector's output preset at balance from a rest-point run, so that 600
       cycles settle the loop where 4,000 did not (doc/failures/regulation_preset_kick.rst). The
       OTA's input pair went to l = 2 µm, so that the settled loop sits within 0.5 mV of balance
       (doc/failures/ota_offset_low_vctrl.rst). The detector's mismatch row uses a set-point bench
       of four 3 µs runs. Both regulation benches run at 100 points a cycle, the mirror is drawn
       with two fingers a unit, and the 15 Ω loop is a bench of its own.
     - CI time printed by .ci/run on a fresh clone: 31 min 33 s at commit d42a6b0, 30 min 55 s at
       commit 6b5a9ef and 29 min 33 s at commit 9d44dee, against 58 min 22 s before. The clock
       bench then moved to the regulation table's settled states (30 cycles and 100 judged instead
       of 150 and 300), which cut its runs from 11.5 to under 3 minutes of one core. The model's
       block runs start from DC solutions (each compression run 30 µs of the core alone, about 5 s)
       and go three at a time beside the judged loop, about 30 s a corner. The self-test's transistor run (560 cycles) goes beside them. CI
       time on a fresh clone with an empty HOME: 26 min 8 s at commit b642c97 and 28 min 51 s at
       commit f6acb08, both while ``make startup`` held two of the 8 cores; in the latter the spec
       check took 1,365 s (each regulation bench about 10.5 minutes under that load) and the three
       planted faults 308 s together, led by the model fault's regulation run at slow_hot. Under the
       30-minute limit; the 20-minute aim is missed. Later work made CI longer (298 minutes of
       CPU at commit 399c0a7); the CI run of commit dac726e, with one fit a corner for both loops,
       took 36 min 42 s and 229 minutes of CPU on 8 cores (doc/failures/ci_cpu_time.rst). The
       30-minute aim and the 180-minute CPU budget are missed and listed in signoff/pending.

Mismatch
--------

Rows of the project's own configuration, with fixed seeds, judged in CI on the extracted core,
mirror and detector.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench and corners
     - Samples
     - Lowest to highest
   * - negr_test_mc, 90 Ω to 270 Ω
     - negr, slow_hot and fast_cold
     - 30
     - 133.0 Ω to 143.4 Ω (slow_hot), 226.9 Ω to 247.6 Ω (fast_cold)
   * - set_point_mc, 300 mV to 600 mV
     - detector_set, slow_hot and fast_cold
     - 30
     - 387.3 mV to 449.0 mV (slow_hot), 417.1 mV to 503.3 mV (fast_cold)
   * - duty_mc, 45 % to 55 %
     - buffer_duty, slow_cold
     - 30
     - 48.2 % to 50.9 %

The figures come from the CI run of ``signoff run signoff/xo26.toml`` named in the README. The
negr_mc row (100 samples at slow_hot) gave 354.4 Ω to 377.9 Ω there.

Model and self-test
-------------------

This section records the model as it first landed. The regulation bench fitted the model at each
corner from block runs of the extracted core, mirror and detector and the OTA and buffer
schematics, and ran it beside the judged transistor loop. Figures from the CI run of commit
f6acb08. The model has since been refitted from in-phase transient runs and given a bench of its
own (R5 to R9 below); its present figures are in the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - XI peak, model / transistors (mV)
     - 433.8 / 431.4
     - 420.0 / 416.3
     - 415.4 / 413.2
     - 458.1 / 455.8
   * - model_err_pct
     - 0.56
     - 0.87
     - 0.52
     - 0.50
   * - VCTRL, model / transistors (V)
     - 0.772 / 0.743
     - 0.784 / 0.745
     - 0.796 / 0.769
     - 0.758 / 0.733
   * - model_startup_ms
     - 0.51
     - 0.58
     - 0.51
     - 0.44
   * - margin screen, 110 Ω die: clk_good at (ms)
     - 3.10
     - 3.10
     - 3.17
     - 3.03
   * - selftest_clk_good on the transistor CLK
     - 1
     - 1
     - 1
     - 1

The model's amplitude follows the detector's balance and lies 0.5 % to 0.9 % above the
transistors'. Its VCTRL lies 25 mV to 39 mV higher, so the model needs 10 % to 15 % less core
current than the transistors for the same amplitude. Two contributions are known, both in that
direction, and were not separated further: the compression is fitted at 200 µA, and at 140 µA it
reads 2 % to 3 % lower (tt, 0.2 V to 0.36 V); and the model scales the AC Rn of the core, which at
200 µA is 7 % above the in-phase resistance of the transient runs at 5 mV. Start-up times move in steps of 72 µs, one self-test period, because clk_good
rises only at the end of a window. The self-test on the transistor CLK runs in its own transistor
run beside the judged loop (doc/failures/cosim_breakpoints.rst).

The self-test bench (tb_selftest, 79 checks, and tb_model_clock on the model's clock from rest,
6 checks) reported 0 failures and the reset test 0 unknown outputs. The flow routes the self-test
with 0 violations on 6,127 µm² (215 cells, 44 flops); worst setup slack 6.42 ns (slow) and hold
slack 0.099 ns (fast) with the 5 % derate, in the same CI run. In the CI run of commit b642c97
the flow could not run under make (doc/failures/flow_under_make.rst).

The three planted faults of signoff/xo26.toml were caught in the same CI run (faults check, 308 s).
With the OTA's inputs swapped (ota_inputs_swapped), the fitted transconductance is negative, the
model winds VCTRL to 1.06 V and the core current to 0.1 µA, clk_good never rises and the startup
row at slow_hot has no figure; the transistor loop from its settled preset drifts too (OTA inputs
2.7 mV apart, envelope at −0.22 of R1/(2·L1)). With the counter wrapping (selftest_wraps), the
58 MHz and 90 MHz cases read good counts and the bench reports 2 failures. With IREF misspelt
(iref_misspelt), main_tt fails as under D5.

Findings of the review of the built design
------------------------------------------

A third review simulated failure modes of the design that met the specification (commit 9bac372),
read and extracted the three drawn blocks, and ran the model outside the regulation bench. R1 to
R9 are circuit and model faults, R10 to R14 layout faults, R15 the first command of a new user.
R16 came from later power-up runs. Figures marked CI come from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - Finding
     - Severity
     - Failing case
     - Fix in the design
     - Covered by, and status
   * - R1
     - serious
     - 15 Ω crystal at fast_cold, start from rest: the first overshoot (511 mV) railed the OTA,
       whose 1 µA through R_z stepped VCTRL to 1.29 V. The core current fell to about zero, and
       XI's trough reached −0.42 V and XO's −0.10 V for about 190 µs.
     - The core's PMOS master takes 1 µA from the NMOS bias master beside the branch copy, out of
       the steal device's reach, which leaves the core 23 µA to 26 µA at any VCTRL. Two nfet_01v8
       diodes across R_z clip the OTA's step near 0.6 V and are off near balance. C_int went from
       20 pF to 50 pF, so that the integrator no longer winds to the top of the steal range during
       the first overshoot (doc/failures/overshoot_core_cut.rst, loop_ring_15_ohm_start.rst).
     - Rows core_floor (mirror bench, 15 µA to 40 µA), model_current (least core current after
       start-up at least 15 µA, model, 15 Ω and 60 Ω) and loop_ring, all in CI.
       ``make startup_15`` runs the transistor start from rest (doc/startup_15.rst): the core
       current stays at or above the floor and XO at VSS, but XI's trough still lies well below
       its settled trough, because the first overshoot stays. That part is not met and is listed
       in signoff/pending.
   * - R2
     - serious
     - R1 = 600 Ω with XI kicked to 1.5 mV: the decaying ring was squared down to 0.82 mV, 1,660
       edges in each 64 µs window, inside clk_good's band.
     - The buffer senses its own input swing and, once the bias has settled, holds CLK low below
       30 mV to 33 mV at XI (doc/failures/buffer_dead_crystal_clock.rst).
     - Row dead_clock (600 Ω crystal, XI at 5 mV, 100 µs: no CLK edge), every corner, CI. The
       buffer bench prints threshold_mv. Met.
   * - R3
     - serious
     - The steal device was an nfet_01v8_lvt, outside the specification's devices.
     - An nfet_01v8 of 8/2 over a 12 kΩ res_high_po, whose curve lies where the low-threshold
       device's did (doc/failures/steal_device_lvt.rst). The mirror is redrawn.
     - regulation_15 at every corner and xo_mirror's DRC and LVS, CI. Met.
   * - R4
     - moderate
     - The buffer's first two stages were class-A NMOS stages, not the self-biased inverter that
       the specification names.
     - Four cascoded inverter units, each device driven through its own coupling capacitor, the
       NMOS gate biased from a replica unit and the PMOS gate from the IBUF copy line
       (doc/failures/buffer_cascode_bias_deadlock.rst, buffer_second_stage_duty.rst,
       buffer_inverter_loading.rst).
     - Rows duty, duty_mc, tm_clock and pn_floor, CI. Met.
   * - R5
     - serious
     - The model's frequency came from the small-signal load at 200 µA, +38 ppm to +74 ppm
       against the transistors' +5 ppm to +20 ppm.
     - The load comes from the quadrature part of in-phase transient runs at the set point.
     - Row model_frequency (model less transistors within ± 10 ppm, clock bench), CI. Met.
   * - R6
     - moderate
     - The model's Rn was the AC value times a transient shape, 5 % to 10 % above the transient Rn.
     - Rn and the load are fitted on a grid of six currents and nine amplitudes of in-phase
       transient runs, with the shift that the detector and buffer add from loaded runs
       (doc/failures/model_small_signal_fit.rst).
     - model_agree, CI. Met.
   * - R7
     - moderate
     - The OTA's output resistance leaked VCTRL to ground, which made all of model_agree.
     - The leak runs to the OTA's zero-current level.
     - model_agree, CI. Met.
   * - R8
     - serious
     - loop_ring read the last 2 ms only and stayed at 0 % with R_z cut to 1/30, while the
       envelope rang six times.
     - loop_ring is the worst ratio of successive extremes of the envelope's deviation from its
       settled level, after start-up and after a step of R1, with 15 Ω and 60 Ω crystals. The
       peak follower is one-sided (fast attack, droop from the bleed current).
     - loop_ring, CI; tests/test_model.py reads a ringing trace of known ratio, and
       the model with R_z cut to 1/30 reads 77 % to 80 %. The new figure found R1's ring after
       the 15 Ω start (38 % at tt), which the larger C_int removed. Met.
   * - R9
     - moderate
     - The margin screen's threshold rested on the buffer grid's 1 mV floor and was stated
       nowhere.
     - The model's smallest squared amplitude is fitted from the buffer, and the model in the
       regulation bench finds the screen's threshold in Ω of test-mode Rn.
     - margin_good and margin_weak, CI; threshold and sensitivity in the datasheet. Met.
   * - R10
     - serious
     - The core's XO via stack carries all of IB through one via1 cut, 103 % of its rating at
       85 °C.
     - Open: several cuts a level and a wider met1 run, with an own check of current against
       rating, when the whole macro is drawn.
     - Not built.
   * - R11
     - moderate
     - M1's gate is fed from one end, 342 Ω into the gates at 26 MHz.
     - Open: gate pads at both ends, a met2 strap, the core signed with RC extraction.
     - Not built.
   * - R12
     - serious for integration
     - ILS, IDB, IOTA and IBUF are ported on drain bars that cannot take a via; VCTRL and IB are
       interior.
     - Open: every pin on the block's edge on a pad that takes a via.
     - Not built.
   * - R13
     - moderate
     - A swap that keeps the mirror's unit counts passes LVS and moves two centroids 0.68 µm.
     - Open: the mirror script checks its own centroids and fails ``make layout``.
     - Not built.
   * - R14
     - minor
     - The detector's sd couples 3.7 times as strongly to VDD as sr.
     - Open: matched tracks for sd and sr.
     - Not built.
   * - R15
     - serious for users
     - ``make run`` stopped at once in a fresh clone, because it did not build the layouts.
     - Every make target that simulates builds the layouts first.
     - tests/test_make.py runs ``make -n`` in a clean copy of the project. Met.
   * - R16
     - minor
     - No crystal motion, nodes from 0 V: CLK gives one or two pulses while the bias comes up
       (runs outside CI, commit 30383dd).
     - None; the sense reads the bias transient as swing.
     - Datasheet and README say so; circuit unchanged.

Findings of the review of the trim and enable plan
--------------------------------------------------

The trim array and the enable are not built yet, so these findings have no run. Each is open and
is covered when the trim and enable are added.

.. list-table::
   :header-rows: 1
   :widths: 5 9 56 30

   * - Finding
     - Severity
     - Failing case and fix
     - Covered by, and status
   * - P1
     - serious
     - 7.3 pF over 127 steps puts code 64 at −6.6 ppm; ±35 ppm would break the step row. Range of
       ±20 ppm, about 7.3 pF a pin, default code near 52.
     - trim range and step rows. Not built.
   * - P2
     - serious
     - A 10 kΩ to 20 kΩ keeper sits inside the bits' reactances and costs Rn. Off plates held near
       mid-supply through at least 5 MΩ, R·ω·C ≤ 0.005 on.
     - Rn with the array at every code. Not built.
   * - P3
     - serious
     - TM at the register's code moves test-mode Rn by 1.38 times. TM forces the default code.
     - negr_test at codes 0 and 127. Not built.
   * - P4
     - serious
     - A boost decoded from b6 and b5 leaves code 95 at 299 Ω. Decode from b6 to b4.
     - negr on both sides of each boost step. Not built.
   * - P5
     - serious
     - Regulation runs at codes 0 and 127 at four corners would take CI past 30 minutes. The code
       sweep runs on the model, with one transistor run per code at tt.
     - CI time. Not built.
