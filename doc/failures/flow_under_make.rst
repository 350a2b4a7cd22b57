Stock flow failing under make test
==================================

Symptom
-------

The flow bench passed when flow/flow.py ran on its own (0 violations, setup slack 6.42 ns, hold
slack 0.099 ns), but in the first CI run the stock flow stopped at once with "No rule to make
target .../2_1_floorplan.sdc", so the three flow rows had no figure.

Cause
-----

CI runs signoff from make test, with -j over the configurations. MAKEFLAGS and MAKELEVEL of that
make reach every child process, and the flow's own make, started by flow.py, took them as its
own. A copy of flow.py as it was, started from a two-line makefile with make -j 3, failed the
same way.

Fix
---

flow.py starts the flow's make without MAKEFLAGS, MFLAGS, MAKELEVEL, MAKEOVERRIDES and
MAKEFILES. make -j 3 flow then gives the same figures as the standalone run.
