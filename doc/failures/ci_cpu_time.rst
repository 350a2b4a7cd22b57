CI over its CPU budget
======================

Symptom
-------

The CI run of commit 399c0a7 on a clean clone took 46 min 35 s on 8 cores and 298 minutes of CPU,
against 30 minutes and 180 minutes of CPU, so a machine with 2 cores would take close to its
120-minute limit. ``signoff run signoff/xo26.toml`` alone took 271 minutes of CPU (``/usr/bin/time
-v``), of which 260 went to ngspice, timed run by run with ``/usr/bin/time`` around each call:

.. list-table::
   :header-rows: 1

   * - Runs
     - CPU minutes
   * - model fits (18 of about 3.3 minutes, 36 block runs each)
     - 59
   * - regulation loops, 60 Ω and 15 Ω, four corners
     - 65
   * - self-test co-simulation, four corners
     - 33
   * - clock_tm, dead_crystal, clock (four corners each)
     - 24, 23, 20
   * - mismatch runs of detector_set and buffer_duty
     - 22

Cause
-----

The regulation, regulation_15, clock and model benches each fitted the model at every corner, so
the same block runs were made four times a corner. ngspice lowers trtol from 7 to 1 when a circuit
holds XSPICE devices, and the co-simulation took about twice the steps of the same deck without
the logic (a 4 µs piece at tt: 59 s of CPU with the logic, 57 s without it at trtol = 1, 33 s
without it at the default). Under the CI load every long run takes about 1.5 times the CPU that it
takes on a quiet machine (the regulation loop at tt: 524 s against 360 s).

Fix
---

The regulation bench runs the loops of both crystals and the model's margin screen from one fit,
and the model bench runs at slow_hot alone, where its start-up row and the planted OTA swap are
judged. The co-simulation sets ``xtrtol=7``, the default of the judged loop (347 s of CPU against
208 s at tt, clk_good high in both). The whole-macro transients use the KLU solver, which took 8 %
to 25 % less CPU on pieces of the regulation, clock, clock_tm, dead_crystal and powerup decks and
gave the same waveforms to within 30 µV. The fit keeps the default solver, which was as fast or
faster on its small decks. With these three changes ``signoff run signoff/xo26.toml`` took 227
minutes of CPU and 33 minutes of wall time, measured as above.

The regulation loops then went from 100 to 50 points a cycle and clock_tm from 200 to 100. At 50
points the regulated amplitude read 0.02 % to 0.11 % lower at the four corners with both crystals,
every run flat and balanced; clock_tm read XI 0.03 % lower and the same zero missing pulses at
slow_hot and fast_cold.

Tried and dropped:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - 300 settling cycles instead of 600
     - the 15 Ω loop at slow_hot was not flat (envelope rate +0.055 of R1/(2·L1), limit 0.05)
   * - ``signoff run -j 4`` for xo26
     - 212 minutes of CPU against 227, but 43 minutes of wall time against 33
   * - reltol = 1e-3 instead of 1e-4
     - the regulation figures at tt moved by less than 0.05 %, but the clock bench's frequency
       error moved by 0.9 ppm, a third of the bench's own resolution

The CI run of commit dac726e on a clean clone took 36 min 42 s and 229 minutes of CPU on 8 cores,
still above the aim of 30 minutes and 180 minutes of CPU. Most of what remains is transistor runs
at four corners that rows judge: the regulation loops and the co-simulation, the clock bench, the
dead crystal and test mode, and 150 mismatch runs of the project's own rows. Moving those sweeps out
of CI into make targets with recorded results would meet the budget but take their rows out of
CI, and was not done.
