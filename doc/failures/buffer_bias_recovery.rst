Buffer bias recovery after a step of XI's mean
==============================================

Symptom
-------

With a 1 MΩ rb and a 1.8 pF coupling capacitor, the clock bench
(`signoff sim signoff/xo26.toml clock --corner CORNER`) read f_err_ppm = +125.8 at tt and +130.6
at slow_hot, against +4.0 at tt with the earlier self-biased buffer in the same tree. XI itself ran
within 30 ppm of the crystal, but the delay from XI to CLK shrank from 5.8 ns to 2.8 ns over the
window.

Cause
-----

The bench starts with XI's mean near 0.56 V, and it falls by about 180 mV in the first 0.4 µs.
The coupling capacitor carries that step onto the first gate, which sat about 100 mV below rep and
recovered with a time constant of about 4 µs, so the switching point moved through the whole
window. The self-biased inverter had pulled its input back through a feedback resistor divided by
its gain.

Fix
---

The time constant of rb with the coupling capacitor is now about 0.2 µs. A smaller rb alone
(100 kΩ) fixed the frequency but put 105 kΩ across XI at tt, and the test-mode bench at slow_hot
(`signoff sim signoff/xo26.toml clock_tm --corner slow_hot`) then read tm_xi_rate_share = −0.0071,
against +0.0021 with the earlier buffer. The input units were therefore shortened to 0.5 µm, which
halves the gate capacitance, the coupling capacitor came down to 0.5 pF and rb went up to about
350 kΩ. A step between, 1 pF with 200 kΩ, still read −0.0008.

With these values the buffer bench reads rin_kohm = 280 to 321 over the four corners, the clock
bench reads f_err_ppm = +9.7 (tt), −6.4 (slow_hot), −4.0 (slow_cold) and +25.7 (fast_cold), and the
test-mode bench reads tm_xi_rate_share = +0.0031 at slow_hot. The noise floor at slow_hot is
−151.4 dBc/Hz, against −152.3 dBc/Hz with 1 pF and 200 kΩ.
