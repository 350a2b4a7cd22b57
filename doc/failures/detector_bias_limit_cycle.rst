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
pole on pg.

Check
-----

The detector bench prints the loop gain of both loops at rest. Each loop gain comes from two AC
runs, with a test current into one end of the loop (y or d2) and then into the other (x or pg).
The product of the two voltage ratios is the loop gain, and nothing is cut, so the operating point
holds. With every resistor at 0.35 µm, the four corners give the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - Diode loop crossover (MHz)
     - diode_pm_deg
     - Bias loop crossover (MHz)
     - bias_pm_deg
   * - tt
     - 7.8
     - 74.7
     - 13.6
     - 84.2
   * - slow_hot
     - 5.3
     - 76.7
     - 10.2
     - 84.9
   * - slow_cold
     - 7.8
     - 68.4
     - 14.2
     - 85.1
   * - fast_cold
     - 12.3
     - 71.6
     - 19.0
     - 83.1

A copy of the block with the loop cut at the gate of xmf (diode loop) or of xm2 (bias loop) and
Middlebrook's voltage and current injection gave 68.5° to 76.9° and 86.9° to 88.0°, so the bench's
method reads the bias loop 3° to 4° low. Over 30 mismatch samples the margins move by less than
0.3° at slow_hot and fast_cold.

VREF moves by 0.29 mV (slow_hot) to 1.44 mV (fast_cold) from 0 mV to 600 mV of XI amplitude
(vref_shift_mv). This is not the limit cycle. At 600 mV and tt, the swing coupled through xrgd leaves
about 320 mV peak to peak on vb, and 31 mV of it reaches the replica's gate through xrgr, so the
replica rectifies a little. The set point includes this shift.
