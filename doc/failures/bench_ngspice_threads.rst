Command benches running ngspice on every core
=============================================

Symptom
-------

A CI run took about 300 minutes of CPU, of which the regulation bench took 19 to 20 minutes a
corner, the clock bench 13 to 15 and regulation_15 9.5 to 11. A 10 µs piece of the model fit's
in-phase deck took 3.4 s of CPU for 1.9 s of wall time.

Cause
-----

signoff passes ``set num_threads=1`` to the decks it runs itself, but the regulation, clock and
model benches write their own decks and start ngspice directly. Those runs took ngspice's default
and spread each matrix load over several threads, which costs more CPU than it saves wall time on
a machine whose cores are already busy.

Fix
---

Every deck that the benches and the fit write holds ``.options num_threads=1``. The same piece of
the fit then took 1.65 s of CPU for 1.75 s of wall time. The regulation bench at tt took 12 minutes
of CPU in all (fit, model, rest point, loop and self-test co-simulation, ``/usr/bin/time -v``).
