Steal range too short for a 15 Ω crystal at slow_hot
=====================================================

Symptom
-------

The regulation bench with a 15 Ω crystal (``regulation_15``) settled at tt and fast_cold but not
at slow_hot. There XI held 406 mV to 407 mV against a set point near 396 mV, the OTA inputs
stayed 6.2 mV to 6.8 mV apart, and VCTRL stopped at 0.993 V while the hold node crept after it.
Two runs from presets of 0.95 V and 0.97 V and 5,000 and 7,000 settling cycles ended at the same
point, so the loop was not slow but at the end of its range.

Cause
-----

A 15 Ω crystal needs about 40 µA of core current at slow_hot. The steal device (nfet_01v8,
w = 1 µm, l = 2 µm) leaves 45 µA at VCTRL = 1.0 V at that corner (DC sweep of the mirror alone),
and the OTA's output cannot rise above about 0.99 V on 1.62 V, because its PMOS input pair sits
near the replica level.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - steal device w = 1.5 µm
     - the 15 Ω crystal regulates at slow_hot (397.0 mV, VCTRL 0.892 V), but the 60 Ω loop at
       fast_cold limit-cycles again through XI's mean (period about 15 µs, XI's mean 0.20 V to
       0.33 V, VCTRL 0.76 V to 0.88 V), and so does the 15 Ω loop there. The steeper device raises
       the loop's gain at the 60 Ω operating point by about 1.2 times.
   * - w = 1.5 µm and 2 pF in place of 1 pF on VCTRL
     - fast_cold still oscillates (envelope rate +1.08 of R1/(2·L1), VCTRL and hold 60 mV apart)
   * - low-threshold steal device (nfet_01v8_lvt, w = 1 µm, l = 2 µm)
     - fast_cold with 60 Ω regulates at 430.4 mV, flat and balanced (VCTRL 0.745 V), from a
       preset of 0.88 V. From the new preset of 0.76 V and at 100 points a cycle it still settled
       slowly (envelope rate +0.053 of R1/(2·L1) at the window, against 0.05 allowed), and with
       8,000 settling cycles it was flat (−0.001)
   * - the same, and the detector's coupling corner moved from 2.7 MHz to 5.4 MHz
     - fast_cold settles within the 4,000 cycles of the bench (−0.005, XI 449.1 mV)

Each attempt was one run of ``signoff sim signoff/xo26.toml regulation --corner fast_cold
--schematic`` (or ``regulation_15``) on a copy of the design.

Fix
---

The steal device is a low-threshold nfet of the same size. Its curve moves about 0.1 V lower, so
it steals the whole branch by 0.9 V at tt and slow_hot, while its transconductance at the 60 Ω
operating current stays that of the plain device, and the fast_cold loop keeps its margin. The
regulated VCTRL moves from about 0.87 V to about 0.75 V, and the benches preset VCTRL and the hold
node at 0.76 V. The detector's gate resistors (xrgd, xrgr) were halved, so that its coupling
corner moves to 5.4 MHz and passes half as much of XI's slow mean swing as before, which lets the
fast_cold loop settle within the bench's 4,000 cycles. The set point rises by about 3.5 % with it.
