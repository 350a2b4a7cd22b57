Buffer input loading
====================

Symptom
-------

The first starved input stage had its four units straight on amp. The buffer bench at tt
(`signoff sim signoff/xo26.toml buffer --corner tt`) read cin_ff = 517 and rin_kohm = 19.8. With
14 pF on XI, 20 kΩ in parallel is about 10 Ω in series with the crystal, a sixth of R1, and it
costs core current in regulation.

Cause
-----

The Miller capacitance of the input devices is multiplied by a gain of about 50 that lags by
nearly 90° at 26 MHz, which gives the input a large real part.

Fix
---

Cascodes (xc1a to xc1d, with xcr in the replica) take the gain off the gate. Their gate was first
taken from the replica branch through a resistor above rep. At 600 mV the cascodes' gate coupling
then swung that node from 0.66 V to 1.09 V and moved rep, and in a trial deck with the bench's
source the duty fell to 45.0 % at tt and 43.8 % at fast_cold. The cascode bias now has a branch of
its own (xpcb, xncb, xrsb) with 0.85 pF on cb, and rep stays within 3 mV. With the present rb
the bench reads rin_kohm = 280 to 321 and cin_ff = 113 to 118 over the four corners.
