Buffer clock from a crystal that cannot start
=============================================

Symptom
-------

With a crystal whose R1 (600 Ω) lies above the core's negative resistance, a small motional seed
rings down at XI for hundreds of microseconds at the crystal's frequency. The class-A buffer
squared every amplitude it was given: the bisection of the present buffer bench, run on that
buffer at tt, reached its lower bound of 5 mV at the source with a clean CLK. A ring of about 1 mV
therefore gave the self-test a clock of the right frequency, and clk_good rose on a die that
never oscillates.

Cause
-----

The buffer had a gain of several thousand from XI to CLK and nothing that looked at the amplitude.

Fix
---

An amplitude sense gates the third stage. A half unit of the input NMOS (xsn) on the input gate,
cascoded as the units are, works against a PMOS (xsp) on the PMOS input gate that carries 1.25
times its current at rest, so that the node sense falls only near the crest of an XI above about
30 mV. Each such crest empties the node hold, a weak copy refills it, and a Schmitt trigger on
hold drives en. With en low, drv stays high and CLK low. In a trial deck at tt, en rose 5.6 ns
after a 400 mV sine started and fell 0.29 µs after it stopped.

The sense was sized in four steps, each with the amplitude sweep of a trial deck at tt:

.. list-table::
   :header-rows: 1

   * - Sense
     - Result
   * - quarter unit against a copy on IBUF of 1.75 times its current
     - no CLK at 49 mV at XI: the quarter unit's current rose only 1.48 times for +31.5 mV on its gate
   * - quarter unit against 1.4 times on IBUF
     - no CLK up to 70 mV at XI
   * - quarter unit against 1.5 times on the PMOS input gate
     - CLK from between 49 mV and 70 mV at XI
   * - half unit against 1.25 times on the PMOS input gate
     - CLK from 31 mV at XI

The load on the PMOS input gate adds the fall of its own current to the rise of the NMOS's, which
halves the ratio needed. The half unit keeps the ratio's spread from mismatch near 7 % (one sigma)
against the 25 % margin at rest.

The buffer bench (`signoff sim signoff/xo26.toml buffer --corner CORNER`) prints the smallest XI
amplitude that gives a full CLK pulse in each of 40 cycles as threshold_mv: 30.7 (tt), 29.9
(slow_hot), 30.6 (slow_cold) and 32.9 (fast_cold). The dead_crystal bench runs the whole macro on a
600 Ω crystal seeded at about 5 mV for 100 µs and counts the CLK swings through 10 % and 90 % of
VDD (row dead_clock).
