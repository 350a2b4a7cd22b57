Buffer cascode bias at rest
===========================

Symptom
-------

The first inverter input stage took the sink of its PMOS cascode bias (xnsbp) from rep, the
replica's output. The buffer bench at tt (`signoff sim signoff/xo26.toml buffer --corner tt`)
read idle_ua = 13.6 and duty_pct = 0 at every amplitude from 70 mV to 600 mV. At the operating
point rep sat at 0.06 V and cbp at 1.42 V.

Cause
-----

The replica's current flows through a PMOS cascode whose gate bias needs the sink on rep, and the
sink needs current in the replica. The operating point with both branches off is a solution of its
own, and the solver found it.

Fix
---

The sink of the PMOS cascode bias is a copy of an NMOS diode (xnnb) fed by a quarter copy of IBUF
(xpnb), which does not depend on the replica. The same bench then reads rep = 0.645 V at the
operating point and idle_ua = 74.0 at tt.
