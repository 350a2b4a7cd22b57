xo26 datasheet
==============

xo26 is a 26 MHz Pierce crystal oscillator hard macro on SKY130 with 1.8 V devices. It drives the
reference clock of a sub-GHz transceiver, starts with at least five times the crystal's worst
ESR of 60 Ω as negative resistance at 1.62 V, and holds XI near 420 mV peak with an amplitude loop
that can only reduce the core current. A test pin cuts the start-up current to one third, so that
a production tester can screen every die for start-up margin, and a self-test counts the clock
against the tester's reference and raises clk_good.

Design
------

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Function
   * - core
     - NMOS Pierce device M1 (280/0.5 µm, 20 fingers, weak inversion) fed from the mirror, R_LS
       level shift from XO and R_B from its foot to the gate, so that XO sits about 0.43 V above
       XI; Ca and Cb as MIM tiles of at most 40 µm.
   * - mirror
     - Low-voltage cascode mirror of 10 µA units from IREF: 30 units to the core in three groups
       (two are cut in test mode), sinks for the level shift, the detector, the OTA and the buffer,
       and a steal device on VCTRL (nfet_01v8 over a res_high_po) that takes current from the core
       branch only. A 1 µA floor from the NMOS bias master, out of the steal device's reach, leaves
       the core 23 µA to 26 µA at any VCTRL.
   * - detector
     - AC-coupled source-follower peak detector and a matched replica; the set point is a
       res_high_po drop whose current tracks the resistor.
   * - OTA
     - Five-transistor OTA with a PMOS pair, integrating VDET − VREF onto C_int (50 pF) through
       R_z (about 1.9 MΩ), with 1 pF on VCTRL and a pair of diodes across R_z that clips the OTA's
       step near 0.6 V.
   * - buffer
     - Four cascoded inverter units at 40 µA from IBUF, each device AC-coupled to XI, the NMOS
       gate biased from a replica unit and the PMOS gate from the IBUF copy line, then inverters
       into 200 fF. Once the bias has settled, an amplitude sense holds CLK low while XI's
       amplitude is below about 30 mV; while the bias comes up, CLK can give one or two pulses
       (Integration).
   * - self-test
     - xo26_selftest on sky130_fd_sc_hd: an 11-bit saturating edge counter in the clk_xo domain,
       windows of 64 ref_clk cycles, a two-flop synchroniser each way and a toggle handshake.

At power-up C_int is at 0 V and the core gets its full 300 µA. The amplitude grows at
(Rn − R1)/(2·L1) from the thermal level until the detector and its replica balance, and the OTA
then raises VCTRL until the core current just sustains the set point.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V; VSS is the only net that taps the substrate
   * - XI
     - analog
     - crystal pin on the gate of M1
   * - XO
     - analog
     - crystal pin on the drain of M1
   * - IREF
     - input
     - reference current, 10 µA sunk from the pin
   * - TM
     - input
     - margin screen when high: start-up core current cut to one third
   * - CLK
     - output
     - buffered clock into at most 200 fF
   * - clk_xo
     - self-test input
     - CLK of the macro
   * - ref_clk
     - self-test input
     - tester reference clock, 1 MHz
   * - rst_n
     - self-test input
     - asynchronous reset, active low, released synchronously in each clock domain
   * - clk_good
     - self-test output
     - high after a window with 1,656 to 1,672 clk_xo edges (ref_clk domain)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.62 V to 1.98 V
   * - Temperature
     - −40 °C to 85 °C
   * - Crystal
     - 26 MHz fundamental, L1 9.4 mH, C1 4 fF, C0 2 pF, ESR up to 60 Ω, rated load 8 pF
   * - Board and package
     - 1 pF between XI and XO, 2 pF from each pin to VSS
   * - IREF
     - 10 µA through at least 10 MΩ
   * - CLK load
     - 200 fF
   * - ref_clk
     - 1 MHz; the verdict is correct for 0.994 MHz to 1.003 MHz with the crystal at 25.9605 MHz

The corners are tt (1.8 V, 27 °C), slow_hot (ss, 1.62 V, 85 °C, high R and C), slow_cold (ss,
1.62 V, −40 °C, high R and C) and fast_cold (ff, 1.98 V, −40 °C, low R and C).

Electrical characteristics
--------------------------

Every figure below comes from the CI run of ``.ci/run`` on a clean clone of commit dac726e. The
source column says whether a figure comes from the extracted layout (core, mirror and detector
extracted with capacitance, OTA and buffer as schematics) or the model. In the same run the
self-test bench reported 0 failed checks and 0 outputs unknown after reset.

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 9 9 9 18

   * - Parameter
     - Limit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - Source
   * - Negative resistance, start-up bias, 26 MHz (Ω)
     - ≥ 300
     - 440.0
     - 360.9
     - 438.0
     - 518.4
     - extracted
   * - Lowest negative resistance of 100 mismatch samples (Ω)
     - ≥ 180
     -
     - 349.4
     -
     -
     - extracted
   * - Negative resistance in test mode (Ω)
     - 90 to 270
     - 174.5
     - 133.7
     - 175.2
     - 230.0
     - extracted
   * - Clock frequency against the crystal at 8 pF (ppm)
     - ± 50
     - +6.6
     - −5.2
     - −4.1
     - +22.3
     - extracted
   * - Duty cycle into 200 fF (%)
     - 45 to 55
     - 50.3
     - 51.1
     - 50.9
     - 49.9
     - extracted
   * - Regulated XI peak, 60 Ω crystal (mV)
     - 300 to 600
     - 430.5
     - 415.4
     - 412.4
     - 455.6
     - extracted
   * - Regulated XI peak, 15 Ω crystal (mV)
     - 300 to 600
     - 431.8
     - 416.7
     - 413.5
     - 456.6
     - extracted
   * - VCTRL in regulation, 60 Ω / 15 Ω (V)
     -
     - 0.717 / 0.824
     - 0.694 / 0.830
     - 0.758 / 0.878
     - 0.744 / 0.825
     - extracted
   * - Supply current in regulation, 60 Ω / 15 Ω (mA)
     - ≤ 0.6 at tt
     - 0.304 / 0.189
     - 0.314 / 0.187
     - 0.311 / 0.185
     - 0.295 / 0.192
     - extracted
   * - Core current with VCTRL at the supply, the floor (µA)
     - 15 to 40
     - 25.6
     - 24.9
     - 22.7
     - 26.2
     - extracted
   * - Bias settling after a 10 µs supply ramp (µs)
     - ≤ 200
     - 12.0
     - 15.6
     - 16.6
     - 9.2
     - extracted
   * - CLK edges from a 600 Ω crystal seeded at 5 mV, 100 µs
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Phase-noise floor at 1 MHz, estimate from .noise (dBc/Hz)
     - ≤ −150, stretch
     - −155.4
     - −154.4
     - −157.2
     - −156.6
     - extracted
   * - Start-up to clk_good from the thermal level (ms)
     - ≤ 3 at slow_hot
     - 0.65
     - 0.80
     - 0.73
     - 0.58
     - model
   * - Amplitude loop ringing, worst ratio of successive envelope extremes, 15 Ω and 60 Ω (%)
     - ≤ 2
     - 0
     - 0
     - 0
     - 0
     - model
   * - Least core current after start-up, 15 Ω and 60 Ω (µA)
     - ≥ 15
     - 25.6
     - 25.1
     - 22.7
     - 26.2
     - model
   * - Regulated XI peak, model (mV) and its difference from the transistors (%)
     - ≤ 10 %
     - 430.2, 0.06
     - 414.9, 0.11
     - 412.7, 0.06
     - 455.3, 0.07
     - model
   * - Clock frequency error, model (ppm) and its difference from the transistors (ppm)
     - ± 10
     - +6.8, +0.2
     - −6.0, −0.8
     - −5.5, −1.4
     - +20.7, −1.6
     - model
   * - Margin screen: clk_good 10 ms after a start with TM high, 110 Ω die; 50 Ω die
     - high; low
     - high; low
     - high; low
     - high; low
     - high; low
     - model
   * - Margin screen threshold in test-mode Rn (Ω)
     -
     - 82.3
     - 82.3
     - 83.3
     - 82.3
     - model
   * - Self-test on the transistor clock: clk_good at the end
     - high
     - high
     - high
     - high
     - high
     - extracted, RTL
   * - Self-test routing violations; worst setup and hold slack at slow and fast Liberty with a 5 % derate (ns)
     - 0; ≥ 0; ≥ 0
     - 0; 6.42; 0.099
     -
     -
     -
     - flow

Mismatch over 30 fixed-seed samples: test-mode Rn 129.4 Ω to 137.7 Ω at slow_hot and 222.9 Ω to
238.5 Ω at fast_cold, the detector's set point 387.3 mV to 449.0 mV at slow_hot and 417.1 mV to
503.3 mV at fast_cold, and duty 49.8 % to 51.3 % at slow_cold, all extracted. The crossings of
process, supply and temperature were run on an earlier state of the design (commit d42a6b0, design
review, Crossings) and not again on the changed mirror, OTA and buffer.

The margin screen's threshold rests on the model's start from the thermal level and on the
buffer's smallest squared amplitude, fitted at 42.7 mV to 46.9 mV of XI. Doubling that amplitude
raises the threshold by 2.8 Ω to 11.3 Ω, and a start ten times above the thermal level lowers it by
3.8 Ω to 4.7 Ω (model in the regulation bench, resolution 0.5 Ω).

The self-test occupies 6,127 µm² on sky130_fd_sc_hd (215 cells, 44 flops). The drawn blocks take
16,718 µm² (core), 14,287 µm² (mirror) and 8,999 µm² (detector).

Modes
-----

**Start-up.** At power-up the bias settles within 20 µs. The core then starts with its full
300 µA and the amplitude grows from the thermal level with a time constant of 2·L1/(Rn − R1),
about 60 µs at slow_hot. The clock starts when XI's amplitude passes the buffer's threshold of
30 mV to 33 mV (buffer bench), well before the amplitude reaches its set point, and clk_good rises
at the end of the first whole window after that. A crystal that cannot start leaves CLK low once
the bias has settled; while the bias comes up, CLK can give one or two pulses (Integration).
On a low-ESR crystal the first overshoot drives VCTRL to the top of the steal range, and the floor
holds the core near 25 µA until the envelope returns to the set point.

**Regulation.** The detector and its replica balance when XI's peak equals the set point. The OTA
integrates their difference, and VCTRL settles near 0.74 V with a 60 Ω crystal and near 0.82 V
to 0.88 V with a 15 Ω one, where the steal device leaves just the current that sustains the set point.

**Test mode and the margin screen.** With TM high, two of the three groups of core units are cut,
the loop winds VCTRL down to 0 V, and the oscillation limits itself. The screen is a start from
rest with TM already high and a read of clk_good 10 ms later. In the model a die passes above
82.3 Ω to 83.3 Ω of test-mode Rn and one with 50 Ω never starts. Raising TM while the
oscillator runs is not a screen, because a weak die's amplitude decays only at the crystal's own
rate and clk_good stays high for milliseconds.

**Self-test.** The self-test counts rising edges of clk_xo in windows of 64 ref_clk cycles, with a
gap of 8 cycles for the count to return. clk_good is raised after a window with 1,656 to 1,672
edges (1,664 ± 0.5 %). It falls after a bad window, after two windows with no count, and when a
count arrives after a window that returned none, so that a clock that stops for a whole window
cannot pass. The counter saturates at 2,047, so clocks near 58 MHz or 90 MHz cannot wrap onto a
good count. rst_n clears both domains at once and is released through two flops in each.

Integration
-----------

The crystal connects between XI and XO with no external load capacitors: Ca and Cb are on chip and
set the rated 8 pF with the board's 1 pF across the pins and 2 pF from each pin. A crystal with more
than 60 Ω of ESR, or more board capacitance, lowers the start-up margin, which the margin screen
reads on every die. Keep XI short and guarded by VSS, because the detector and the buffer read it
directly. IREF must be a 10 µA sink with at least 10 MΩ of output resistance; with IREF open the core
stays dead and clk_good stays low. TM is a logic input referred to VDD and must be held low in
operation. The self-test needs ref_clk at 1 MHz from the tester and a reset pulse at power-up; its
verdict is ready one to two self-test periods (72 µs each) after the clock starts. While the bias
comes up (during the supply ramp, just after a ramp of about 1 µs, or when IREF is applied to a
powered macro), CLK can give one or two pulses. After that it stays low until XI's amplitude
passes about 30 mV, so no crystal, a crystal that cannot start or IREF open gives no clock, and
clk_good stays low. A clock switch or a clock-present detector on CLK must therefore not take
one or two pulses for a clock; clk_good, where ref_clk runs, ignores them. The pulses were seen in
transient runs outside CI on commit 30383dd (whole macro, no crystal motion, every node from 0 V;
the 1 µs ramp at tt, slow_hot, slow_cold, fast_cold and crossings); the dead_clock row starts from
the settled bias.

Curves
------

.. figure:: rn_current.png

   Small-signal Rn of the extracted core against core current, in the start-up bias, from the model
   fit of the CI run of commit f6acb08, before the changes to the mirror, the OTA and the buffer.

.. figure:: startup_envelope.png

   XI envelope from a 2.5 mV seed at tt and slow_hot: the whole macro on transistors (make
   startup on commit 7f3372f) and the model (CI run of the same commit), shifted in time to start
   at the transistor run's first window. Figures and differences in doc/startup.rst.

.. figure:: amplitude_corners.png

   Regulated XI peak on transistors at the four corners (CI run of commit f6acb08) and the five
   crossings (crossing runs on commit d42a6b0), before the changes to the mirror, the OTA and the
   buffer. The present figures are in the table above.

.. figure:: noise_floor.png

   Phase-noise floor at 1 MHz offset, an estimate from .noise: XI, the buffer's input-referred
   noise, and their sum, from the CI run of commit f6acb08 with the earlier buffer. The present
   inverter buffer gives −154.4 dBc/Hz to −157.2 dBc/Hz (table above).

.. figure:: layout_core.png

   xo_core layout.

.. figure:: layout_mirror.png

   xo_mirror layout.

.. figure:: layout_detector.png

   xo_detector layout.
