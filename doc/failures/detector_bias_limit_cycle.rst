Detector bias-loop limit cycle
==============================

Symptom
-------

In the detector bench the resistor-tracking bias of the first detector broke into a limit cycle
of 27 MHz to 46 MHz after a kick from XI, and the set point moved with it.

Cause
-----

The resistor-tracking current comes from a loop of xm1, xm2 and the level-shifted PMOS diode xmpa
with its follower xmf. Its crossover lay close to the pole on pg (xrf at 2.2 µA), so the loop had
little phase margin. A kick from XI started a limit cycle that did not decay.

Fix
---

A 0.39 pF MIM (xcd2, 14 × 14 µm) from d2 to VDD puts the crossover of the diode loop well below the
pole on pg. VREF now moves by less than 0.01 mV from 0 mV to 600 mV of XI amplitude at every corner
(vref_shift_mv of the detector bench).
