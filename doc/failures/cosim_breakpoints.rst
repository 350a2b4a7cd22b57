Self-test co-simulation damping the regulation loop
===================================================

Symptom
-------

With the self-test RTL placed on CLK through d_cosim inside the judged regulation run, the tt run
no longer balanced: the OTA inputs sat 1.02 mV apart, VCTRL averaged 0.713 V against 0.741 V, and
the supply current rose from 0.310 mA to 0.337 mA. XI's envelope stayed flat (rate +0.038 of
R1/(2·L1)) and clk_good was high at the end.

Cause
-----

Every digital event of the co-simulation (both edges of CLK and of ref_clk) is a breakpoint of the
transient, and ngspice takes its first step after a breakpoint with backward Euler. Those steps
damp the crystal a little on every edge, so the loop needs more core current to sustain the same
amplitude and was still winding VCTRL down at the end of the run. The same deck without the logic
but with trtol = 1 (which ngspice also sets when XSPICE devices are present) gave 431.31 mV,
VCTRL 0.743 V, 0.310 mA and a balance of −0.06 mV, and at 200 points a cycle 431.35 mV, 0.743 V,
0.310 mA and −0.05 mV, so neither the tolerance nor the step size explains the shift.

Fix
---

The judged loop runs without the logic. The self-test runs in a second transistor run of the same
circuit from the same preset, 560 cycles at 50 points a cycle (two windows of the logic with
ref_clk at 8 MHz), beside the judged one, and only clk_good is read from it.
