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

The floor under the core current (about 25 µA) and the clamp across R_z kept the core running but
not the ring: the model bench still read 39.0 % at tt, 30.6 % at slow_hot and 38.3 % at fast_cold,
and the least core current sat on the floor. The undershoot comes from windup. With 20 pF the
integrator reaches the top of the steal range while the envelope is still above the set point, and
with a 15 Ω crystal the envelope returns only at about the crystal's own rate, so the integrator
comes back late. Runs of the model at tt, on parameters of an earlier version of the fit with
C_int scaled, gave 39 % at 20 pF, 20 % at
30 pF, 0.36 % at 40 pF and none at 60 pF. The circuit at 40 pF read 2.4 % at tt on its own fit, so
C_int is 50 pF (twenty 2.5 pF tiles), with R_z unchanged, and the zero moves from 47 µs to 118 µs.
The model bench then read at most 6·10⁻¹² % at all four corners, with the least core current at
the floor (22.7 µA to 26.2 µA), and regulation_15 at slow_cold went flat from the model's preset
(envelope rate +0.027 of R1/(2·L1), OTA inputs 0.11 mV apart, 413.7 mV). Figures from ``signoff sim
signoff/xo26.toml model --corner CORNER`` and ``regulation_15 --corner slow_cold``.
