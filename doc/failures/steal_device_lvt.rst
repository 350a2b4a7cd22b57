Low-threshold steal device outside the device list
==================================================

Symptom
-------

The steal device xnst of the mirror was an nfet_01v8_lvt (w = 1 µm, l = 2 µm), and its layout
carried an lvtn box. The specification names four devices (nfet_01v8, pfet_01v8, cap_mim_m3_1,
res_high_po), so the mirror used a device outside that list.

Cause
-----

The low-threshold device had come in to mend a 15 Ω crystal at slow_hot, which needed more steal
current than a plain nfet_01v8 of the same size gives below the OTA's top of about 1 V on 1.62 V,
while the 60 Ω loop at fast_cold needed the slope of the small device (see the note on the steal
range for a 15 Ω crystal).

Attempts
--------

Each row is a DC sweep of VCTRL from 0 V to 1.6 V on the mirror alone (IB at 1.0 V), schematic,
giving the core current at the 60 Ω operating point of fast_cold and at the 15 Ω points.

.. list-table::
   :header-rows: 1

   * - Steal device
     - fast_cold: current at 0.75 V (µA), slope (µA/V)
     - slow_hot: current at 0.80 V and 0.85 V (µA)
   * - nfet_01v8_lvt, 1/2 (before)
     - 134, −1249
     - 135, 90
   * - nfet_01v8, 1/2
     - 251, −611
     - 215, 184
   * - nfet_01v8, 4/2 over 40 µm of res_high_po
     - 244, −401
     - 221, 204
   * - nfet_01v8, 4/2 over 10 µm
     - 186, −1035
     - 130, 85
   * - nfet_01v8, 8/2 over 15 µm
     - 165, −997
     - 113, 72
   * - nfet_01v8, 8/2 over 12 µm (chosen)
     - 147, −1172
     - 86, 38

The plain device of the old size leaves the 15 Ω crystal without enough range, as before. A long
source resistor flattens the curve so much that the full steal lies above the OTA's top.

Fix
---

The steal device is an nfet_01v8 of w = 8 µm and l = 2 µm over a res_high_po of w = 0.35 µm and
l = 12 µm (about 12 kΩ) in its source. The wide device lowers its gate voltage at a given current
by about 0.1 V, which the low-threshold implant used to do, and the resistor brings the slope at
the 60 Ω operating point of fast_cold back to that of the former device. The curve now lies
slightly below the old one at slow_hot. On the schematic, runs of 8,000 cycles of the regulation
deck (about 0.3 ms, from presets near the settled state) settled a 15 Ω crystal at slow_hot at
VCTRL = 0.832 V and 55 µA of core current, a 15 Ω crystal at fast_cold at 0.826 V and 51 µA, and a
60 Ω crystal at fast_cold at 0.751 V and 144 µA, each without ringing. The layout
draws the resistor as one res_high_po segment beside the steal device, and no lvtn is left.
