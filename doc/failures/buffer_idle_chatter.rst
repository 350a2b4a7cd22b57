Buffer chatter through the copy gate
====================================

Symptom
-------

With every current copy of the buffer on the filtered gate line pg, the bias step of the buffer
bench at fast_cold (`signoff sim signoff/xo26.toml buffer --corner fast_cold`) read
bias_overshoot_pct = 1.05. No signal was applied, yet CLK toggled at about 0.7 MHz for some 13 µs
after the step, while the first gate settled back to its balance.

Cause
-----

Near its balance the cascoded input stage has a DC gain of several hundred. When mid rose, the
gate-drain capacitance of the second stage's copy lifted pg, which lowered the current of the
input stage's copies and pulled amp further down, so mid rose further. pg then relaxed through its
0.4 MHz filter and the stages flipped back.

Fix
---

The second stage's copy (xp2) and the cascode bias copy (xpcb) take their gate from the diode node
IBUF, which reaches pg only through the filter. Their noise enters after the first stage, so the
floor does not change. The same bench then reads bias_overshoot_pct = 1e-5 at fast_cold, and CLK
makes only the two transitions of the step.
