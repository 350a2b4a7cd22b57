Model fitted from small-signal runs
===================================

Symptom
-------

The model's regulated VCTRL lay 25 mV to 39 mV above the transistor loop's, its amplitude 0.5 % to
0.9 % above, and its clock frequency 12 ppm to 54 ppm above the transistors' (+37.9, +12.5 and
+73.7 ppm at tt, slow_hot and fast_cold). Its settled states were too far off to preset the
transistor benches, which started from a table of settled states instead.

Cause
-----

Three parts of the fit were taken at the wrong operating point.

* The negative resistance was the AC value of the core alone times a compression shape from
  transient runs at 200 µA. At 200 µA and 5 mV the AC value lies 7 % above the in-phase resistance
  of the transient runs, and the detector and buffer, which load XI, were left out.
* The frequency came from the core's small-signal load at 200 µA. In regulation the core runs at
  about 160 µA and 430 mV, where M1's gate capacitance and the rectified bias differ.
* The OTA's output resistance drained VCTRL to ground instead of to the OTA's own zero-current
  level (about 0.79 V at tt), which held the loop 3 mV to 4 mV above the detector's balance.

The first transient runs for a grid of currents also showed two bench faults. A cosine current
source of ngspice carries its value at time zero as a dc current through the operating point,
which put XI at 74 V, and a sine drive leaves XI's mean one amplitude high until R_B discharges it
(about 3 µs).

Fix
---

model/fit.py runs the core with a cosine motional current from zero at the operating point, on
six currents from 25 µA to 320 µA and seven drive levels, with 20 kΩ from XI to ILS for the first
1.8 µs so that XI's mean settles, and reads the in-phase resistance and the series load over the
2.5 µs after the switch opens. Four runs at 150 µA with the detector and the buffer on XI give the
shift that those loads add (−2.6 Ω to −5.8 Ω and +0.05 pF at tt), which is added at every current.
The model looks up both on current and amplitude, and its clock follows the load at its state.
VCTRL leaks to the fitted zero-current level. In the regulation bench at tt
(``signoff sim signoff/xo26.toml regulation --corner tt``, commit 8bed4e0) the model settled at
VCTRL 0.7446 V against the transistors' 0.7395 V, and at 430.31 mV against 430.72 mV
(model_err_pct 0.095).
