Buffer duty with both input devices driven
==========================================

Symptom
-------

Once the PMOS of the input stage was driven through its own coupling capacitor, the buffer bench
at tt (`signoff sim signoff/xo26.toml buffer --corner tt`) read duty_150_pct = 47.7,
duty_400_pct = 47.9 and duty_600_pct = 48.0, against 49.6 % to 50.1 % with the class-A input
stage. A trial deck at 400 mV found amp below rep for 50.5 % of the time, but mid high for only
48.1 %.

Cause
-----

The second stage (xn2 with a copy of 10 µA as its load) lets mid fall 0.23 ns after amp crosses
its trip point and lets it rise 1.2 ns after, because the rise is carried by the copy alone. The
class-A stage had hidden this by a slow rise of amp on its own 40 µA load, which kept amp low
longer (52.3 % at 400 mV). With the PMOS driven, amp rises as fast as it falls. Doubling the copy
to 15 µA with xn2 widened to match did not help (mid high 48.0 %), since the larger xn2 adds
capacitance on mid.

Fix
---

xn2 is narrowed from 6 µm to 3 µm, so at 3.3 µA/µm it trips about 60 mV above rep and lets go of
mid earlier on the falling amp, and the NAND that follows has a strong NMOS (1 µm) against a
minimum PMOS, so that drv trips early on the slow rise of mid. The buffer bench then reads
duty_400_pct = 49.87 (tt), 50.73 (slow_hot), 50.50 (slow_cold) and 49.38 (fast_cold).
