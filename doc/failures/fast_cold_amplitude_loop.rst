Amplitude loop oscillation at fast_cold
=======================================

Symptom
-------

The regulation bench settled at tt, slow_hot and slow_cold, but not at fast_cold (ff, 1.98 V,
−40 °C). Over the judged window XI's envelope grew at 0.14 of R1/(2·L1) and the OTA inputs were
1.59 mV apart, so no xi_peak_mv was printed. A 300 µs run of the same deck showed a limit cycle of
about 24 µs period that never decayed. VCTRL swung by ±0.15 V, the mean of XI by about 170 mV, the
envelope by ±1 %, and in part of each cycle a burst at 1.37 MHz rode on VCTRL and on both detector
outputs.

Cause
-----

The detector's gate was coupled to XI through xcc and returned to vb through xrgd with a corner of
0.7 MHz. When the loop moves the core current, the mean of XI follows within a few microseconds,
through R_B and Ca. The high-pass passed about 5 % of that swing at 40 kHz to the gate, and the peak
follower read it as a change of amplitude. This second path, with its phase lead, closed a loop
around the OTA's proportional gain (g_ota·R_z ≈ 20) that the crystal's envelope alone does not
close. Only fast_cold had enough gain in this path to oscillate. The 1.37 MHz burst went away
with a pole on VCTRL, so it too was closed through the proportional path.

Attempts
--------

Each was one run of ``signoff sim signoff/xo26.toml regulation --corner fast_cold`` on a copy of
the design, and a 300 µs run of the same deck where noted.

.. list-table::
   :header-rows: 1

   * - Change
     - Envelope rate (of R1/(2·L1))
     - OTA inputs (mV)
     - Result
   * - R_z halved
     - +0.61
     - −13.96
     - worse
   * - R_z quartered
     - −1.09
     - −6.46
     - worse, the core current fell to 0.10 mA
   * - R_z doubled
     - −1.28
     - +0.47
     - worse, XO fell below VSS at the crest
   * - C_int doubled
     - −0.48
     - +0.64
     - a slower cycle of about 150 µs that had not decayed at 300 µs
   * - 0.5 pF from VCTRL to VSS
     - −0.54
     - +3.46
     - the slow cycle stays
   * - 1 pF from VCTRL to VSS
     - −0.64
     - −1.79
     - the 1.37 MHz burst is gone, a 31 µs cycle stays (300 µs run)
   * - 0.5 pF from VCTRL and C_int doubled
     - −0.65
     - +0.06
     - not settled
   * - 1 pF from VCTRL and the detector corner at 1.4 MHz
     - −0.32
     - −0.55
     - better, not settled
   * - 1 pF from VCTRL and the detector corner at 2.7 MHz
     - +0.005
     - +0.34
     - regulated at 430.9 mV, settled within 120 µs (300 µs run)
   * - the detector corner at 2.7 MHz alone
     - −0.001
     - +0.28
     - regulated at 430.8 mV

Fix
---

xrgd and its replica xrgr are cut to a quarter (l = 75 µm), which puts the coupling corner at
2.7 MHz. The gate now sees about 1.5 % of a 40 kHz swing of XI's mean, and the 26 MHz signal
loses about 0.5 %. The detector bench reads a set point of 394.9 mV to 428.3 mV over the corners,
against 387.0 mV to 416.4 mV before. A 1 pF MIM (xcp) from VCTRL to VSS is kept as well: it puts a
pole near 70 kHz on the proportional path, which removed the 1.37 MHz burst on its own. With both
changes the regulated amplitude at tt, slow_hot and slow_cold moved up by 3.9 mV to 6.7 mV, and
every corner settles within the bench's 4,000 cycles.
