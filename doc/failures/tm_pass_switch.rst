Test-mode pass switch at slow_cold
==================================

Symptom
-------

The test-mode switch first passed VPC to the cascode gates of groups B and C through a PMOS. At
slow_cold (ss, 1.62 V, -40 °C) with TM low the core current was far below 300 µA, because groups B
and C were partly off.

Cause
-----

At slow_cold the master's V_SG is about 1.25 V, and VPC sits a saturation voltage below its gate,
about 0.2 V above VSS. A PMOS pass device with its gate at 0 V cannot pass a level that low, since
its V_SG would be 0.2 V against a threshold near 1.1 V.

Fix
---

The pass device is an NMOS (xnpass) driven by TMB, which passes a low VPC with the full supply on
its gate. A PMOS (xpoff) pulls VPCT to VDD when TM is high, so the two groups are cut at their
cascodes. The mirror bench (`signoff sim signoff/xo26.toml mirror --corner CORNER`) now reads 294 µA to 303 µA over the four corners with TM low and
100 µA with TM high.
