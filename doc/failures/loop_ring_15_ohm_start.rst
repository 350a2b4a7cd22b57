Loop ringing after the start on a 15 Ω crystal
==============================================

Symptom
-------

With loop_ring read as the ratio of successive extremes of the envelope's deviation from its
settled level, the model reads 38.4 % at tt and 27.1 % at slow_hot against a limit of 2 %
(``signoff sim signoff/xo26.toml model --corner tt``, and at slow_hot, commit c074c00). The
60 Ω crystal reads 0.0 % after the start and at most 0.33 % after its resistance steps up by a
quarter. The earlier figure, the envelope's peak-to-peak over the last 2 ms, read 0 % at every
corner.

The 15 Ω run at tt (trace model/loop_15.csv of that run):

======== ============ ================ =========
Time     XI envelope  Core current     VCTRL
======== ============ ================ =========
0.70 ms  449.1 mV     302.0 µA         0.294 V
0.75 ms  470.9 mV     0.00 µA          1.088 V
0.80 ms  452.4 mV     0.00 µA          1.259 V
0.90 ms  417.8 mV     0.01 µA          0.999 V
0.95 ms  420.6 mV     88.9 µA          0.816 V
1.10 ms  430.7 mV     56.5 µA          0.844 V
======== ============ ================ =========

The first overshoot is 51.0 mV and the undershoot that follows 19.6 mV.

Cause
-----

This is the start-up fault found on transistors at fast_cold. When the envelope first passes the
set point the railed OTA steps VCTRL through R_z to the top of the mirror's range, the core current
falls to the mirror's leakage (1 nA at tt, 30 nA at slow_hot) and the envelope decays at the
crystal's own rate until the integrator has come back, which undershoots.

Fix
---

None in this state of the design. The floor under the core current and the clamp across R_z
that are being added to the mirror and the OTA are meant to remove it. The model bench's rows
model_ring and model_current, and the locked loop_ring, judge it after that change.
