Start-up from rest on a 15 Ω crystal
====================================

``make startup_15`` runs the whole macro on a 15 Ω crystal at fast_cold (bench startup_15,
benches/startup_15.sp), on the extracted core, mirror and detector and the OTA and buffer
schematics. The crystal starts with 4.5 µA of motional current (about 1.55 mV at XI), and the run
covers 0.7 ms at 60 points a cycle. The bench's copy of the top level carries a 0 V source
between the mirror's core output and XO, so the core current is read directly. The run is outside
CI and takes about an hour and a half of one core.

benches/startup_15_post.py prints these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - xi_min_v, xo_min_v
     - lowest XI and XO over the whole run
   * - xi_settled_min_v, xi_excess_mv
     - lowest XI over the last 1,000 cycles, and how far below it the lowest XI lies
   * - core_min_ua, core_min_at_us
     - least whole-cycle mean of the core current from the first cycle whose amplitude reaches
       400 mV, and when
   * - settle_us
     - end of the last cycle whose amplitude lies more than 2 % from the mean of the last 1,000
   * - peak_mv, overshoot_pct, settled_mv, t_target_us, growth_tau_us
     - as in ``make startup``

Run
---

``make startup_15`` on commit bf4b914, 93 minutes of CPU:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Time to 400 mV (µs)
     - 284.8
   * - Growth time constant, 5 mV to 100 mV (µs)
     - 38.5
   * - First peak (mV), overshoot (%)
     - 516.3, 13.2
   * - Settled amplitude (mV), settling time (µs)
     - 455.9, 597.0
   * - Lowest XI (V), lowest XI when settled (V), difference (mV)
     - −0.370, −0.226, 144.3
   * - Lowest XO (V)
     - −0.002
   * - Least core current after start-up (µA)
     - 25.9, at 577 µs
   * - Highest VCTRL after start-up (V)
     - 1.326

The floor holds: the core current never falls below 25.9 µA, where before it fell to about
zero, and the loop returns to 455.9 mV and settles by 597 µs. XO touches VSS (−2 mV, against
−0.10 V before), which forward-biases no junction at that level. XI's trough still lies 144 mV
below its settled trough (−0.37 V, against −0.42 V before), so the aim of a few tens of mV is not
met. The first overshoot sets it: XI's mean falls about as far as the amplitude rises, and the
floor does not change the overshoot (see the note on the core cut by the first overshoot).

The run above was made before C_int went from 20 pF to 50 pF and before the inverter buffer. A run
of ``make startup_15`` on the present design (commit 95834c0) was started and stopped unfinished
after 88 minutes of CPU, so its figures are not recorded here.
