OTA systematic offset
=====================

Symptom
-------

The first OTA had an input pair of 50/1 µm and a mirror load of 7/8 µm. With VCTRL held at the
regulated 0.88 V, the OTA bench read an input offset of 2.09 mV at tt and 1.53 mV at slow_cold
(the first OTA netlist run through the present benches/ota.sp). That is more than the 1 mV that the
regulation bench allows between the OTA inputs, so a settled loop would read as unbalanced.

Cause
-----

The wide load put the diode's V_GS well below the regulated VCTRL at which the output sits. The difference in V_DS between xmn3 and xmn4, divided by the OTA's gain of about
44 dB, appears as an input offset.

Fix
---

The load is narrowed to 0.5/8 µm (gm/Id 8), so the diode's V_GS lies near the regulated VCTRL of
0.88 V and the two drains match there. The input pair was widened to 100/1 µm, which raises the
tail's margin at slow_cold from 174 mV to 207 mV. The OTA bench now reads 0.06 mV to 0.40 mV of
offset at VCTRL = 0.88 V over the four corners.
