Extracted mirror too slow to simulate
=====================================

Symptom
-------

With the first mirror layout in the macro, a 100-cycle piece of the regulation deck took 54 s
against 17 s on the schematic, and three regulation runs stopped at signoff's 30-minute limit.

Cause
-----

Magic extracts every finger as a device of its own. The mirror drew each 40/2 unit as four
fingers of 10 µm, the group cascodes as 20 fingers and about 90 dummy fingers, so its netlist held
314 transistors instead of 54, and the transient's time went into their evaluation. The KLU solver
did not help (31.2 s against 32.4 s).

Fix
---

The units are drawn as two fingers of 20 µm, the cascodes and sinks with fewer, wider fingers, and
the dummy rows with narrow single fingers, which leaves 147 transistors (31 s a piece). Both
regulation benches run at 100 points a cycle, and their run limit is 50 minutes. A whole CI run
still took 58 minutes, until the regulation bench started from the settled state of each corner
(doc/failures/regulation_preset_kick.rst).
