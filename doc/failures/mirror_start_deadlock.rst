Mirror start-up deadlock
========================

Symptom
-------

In the first cut of the mirror every PMOS copy, the one feeding the NMOS bias master included,
had a low-voltage cascode on the shared gate VPC. The mirror bench found a second operating point
with no current in any branch. VPC sat near VDD, every cascode was off, and the reference pin was
pulled to about -45 V by the bench's 10 µA sink through its 10 MΩ source resistance.

Cause
-----

VPC is made by a PMOS diode whose current comes from an NMOS sink mirrored off NG. NG was fed
only through a cascoded copy, so with the cascodes off NG had no current, the sink was off and
nothing pulled VPC down.

Fix
---

The copy that feeds NG (xpm1) has no cascode. It conducts as soon as the master diode does,
whatever VPC is, so NG rises and the VPC sink starts. The copy's lower output resistance matters
little there because NG only sets bias currents, not the core current.
