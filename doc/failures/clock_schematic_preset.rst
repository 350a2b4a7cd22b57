Clock bench not sustained on the schematic
==========================================

Symptom
-------

After the clock bench moved to the regulation table's settled states (30 cycles, then 100
judged), ``signoff sim signoff/xo26.toml clock --schematic`` printed "not sustained" at all four
corners: XI's envelope decayed at 0.71 to 1.00 of R1/(2·L1) from 441 mV (tt). With 350 cycles
before the window it still decayed at 1.13 of that rate at tt.

Cause
-----

The table holds settled states of the extracted blocks, whose detector sets the amplitude about
2 % higher than the schematic one. Started above its own set point, the schematic loop sees an
error of several millivolts at once, and the OTA's proportional path through R_z cuts the core
current, so the envelope decays at the crystal's own rate for hundreds of cycles.

Fix
---

The bench reads whether signoff handed it the extracted blocks (the "extracted by" line of each
drawn cell in the netlist). From another netlist, or from the state of another corner, it starts
XI 7 % below the table's level and waits 150 cycles, so that the loop first raises the current.
The schematic then sustained at every corner (xi_rate_share +0.56 to +1.15, f_err_ppm −2.3 to
+27.9, duty 50.7 % to 50.9 %), and so did the five crossings.
