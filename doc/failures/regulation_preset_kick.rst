Regulation bench ringing after its preset
=========================================

Symptom
-------

On the extracted blocks the regulation bench did not balance within 4,000 settling cycles at
slow_hot and slow_cold (OTA inputs 1.31 mV and 1.71 mV apart, CI run), and a 4,300-cycle run took
25 to 40 minutes under the full CI load. Runs that preset the hold node at the level where the
loop had settled still took more than 2,500 cycles: the OTA inputs started up to 160 mV apart,
VCTRL fell from 0.73 V to 0.31 V within 100 cycles, and the amplitude overshot and rang slowly.

Cause
-----

The bench preset VCTRL, the hold node and the motional current, but the detector's hold node
started at its rest level with no oscillation, 0.21 V below its settled value. Until the detector
charged, the OTA saw its full error and drove VCTRL through R_z, which carries the OTA's whole
output current at once. XI's mean also started at its rest level, about 0.35 V above its value in
oscillation, and moved with R_B·(Ca + C_gate). The motional current for a given XI amplitude was
3 % (tt) to 10 % (slow corners) short.

Fix
---

regulation.py reads the rest point first and presets the detector's output on VREF and its hold
node one set-point drop above it, and takes VCTRL, the hold node, the motional current and the
means of XI, ILS and XO from a table of settled states, one for each crystal and corner, read late
in runs from near those values. From there the loop stays within 0.6 mV of balance from the first
100 cycles, so the bench settles for 600 cycles and judges 300. Another corner starts from the
state of the nearest table corner of its process and settles for 4,000 cycles.
