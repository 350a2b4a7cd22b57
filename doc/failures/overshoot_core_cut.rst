Core cut by the loop's first overshoot
======================================

Symptom
-------

With a 15 Ω crystal at fast_cold, a start from rest (schematic, 1.55 mV seed) overshot to 511 mV
at 305 µs (design review, section "Review of the built design", finding R1). The OTA railed, and
its 1 µA tail through R_z (about 2.35 MΩ) stepped VCTRL from 0.59 V to 1.06 V within 10 µs and on
to 1.29 V. The core current fell to about zero, XI's mean fell from 0.305 V to 0.035 V, and the
troughs of XI and XO reached −0.42 V and −0.10 V for about 190 µs. XO below VSS forward-biases
the drain junction of M1, and the ILS sink leaves its compliance.

Cause
-----

The steal device could take the whole 10 µA of the core branch, so no VCTRL bounded the cut.
While the envelope grows at 300 µA the OTA holds C_int at its bottom, so the loop acts only after
the envelope has passed the set point. The envelope
then falls no faster than the crystal's own decay R1/(2·L1), about 1.25 ms at 15 Ω, and the
integrator holds VCTRL at its top the whole time.

Attempts
--------

Each row is one schematic run at fast_cold with a 15 Ω crystal, started with 140 µA of motional
current (about 50 mV at XI, to shorten the growth) and run for 0.3 ms, with the steal device and
the clamp described below.

.. list-table::
   :header-rows: 1

   * - Change
     - First peak (mV)
     - Lowest XI (V)
     - Lowest XO (V)
     - Least core current after the peak (µA)
   * - floor of 26 µA (chosen)
     - 511.6
     - −0.363
     - −0.000
     - 26.2
   * - floor of 40 µA
     - 511.8
     - −0.345
     - +0.007
     - 40.3
   * - floor of 26 µA, no clamp across R_z
     - 509.5
     - −0.359
     - −0.004
     - 26.2
   * - floor of 26 µA, VCTRL held above about 0.19 V by an nfet follower from the OTA's load diode
     - 501.0
     - −0.345
     - −0.001
     - 26.2

A higher floor barely lifts XI, because in the core's class-C operation XI's mean falls by about
as much as the amplitude rises, so the trough moves about twice as far as the peak. At 40 µA the
floor also lies within 22 % of the least regulated current and slows the envelope's return. The
lower bound on VCTRL took 11 mV off the first peak and was not kept. The clamp across R_z changes
the first overshoot by about 2 mV, because VCTRL passes the top of the steal range within about
15 µs of the first step with or without it.

Fix
---

The core's pmos master is fed by a copy of the branch diode (xncc, 18/20 of it) and by a fixed
sink of 1 µA from the nmos bias master (xnfl), which the steal device cannot reach. A railed OTA
leaves the core 30 times that sink's current, 23 µA to 26 µA over the corners, and the start-up current stays
300 µA. The floor lies at half of the least regulated current, 51 µA with a 15 Ω crystal at
fast_cold (see the note on the low-threshold steal device), so the loop keeps control of every crystal
from 15 Ω up. A pair of nfet_01v8 diodes (10/1) across R_z clips the OTA's step to about 0.6 V;
near balance they are off, and the OTA bench (schematic, fast_cold and slow_hot) reads the same
gain, transconductance, output resistance and zero as before within 0.3 %, and offsets within
3 µV.

The floor keeps the core running, but the first overshoot stays. Its size is set by the growth
rate at 300 µA and by the time the loop needs to act, not by the floor. The transistor start
from rest is recorded in "Start-up from rest on a 15 Ω crystal".
