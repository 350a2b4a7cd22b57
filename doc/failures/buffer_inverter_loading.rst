Buffer input loading with both gates driven
===========================================

Symptom
-------

The first inverter input stage, with its PMOS driven through a 0.25 pF coupling capacitor of its
own, read cin_ff = 162 and rin_kohm = 172 at tt on the buffer bench
(`signoff sim signoff/xo26.toml buffer --corner tt`), against 113 fF and 300 kΩ for the class-A
stage. Once the amplitude sense sat on both gates, it read 179 fF and 159 kΩ.

Cause
-----

The PMOS path adds its own coupling capacitor in series with about 0.1 pF of gate, which is most
of the added capacitance, and the loss of its bias resistor. The larger part of the added loss
comes from the gain: with the PMOS's gm added, amp swings about twice as far for the same input,
and that swing reaches both gates through the cascodes' output conductance about 90° late, which
the gates see as a conductance. With the PMOS input gate held at AC ground in a trial deck, the
same stage read 118 fF and 255 kΩ.

Fix
---

A 20 fF MIM capacitor on amp lowers the small-signal gain at 26 MHz and with it this loss. In a
trial deck at tt it moved the duty at 400 mV from 49.6 % to 49.9 %. The buffer bench reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - cin_ff
     - rin_kohm
     - cin_400_ff
     - rin_400_kohm
   * - tt
     - 177.7
     - 202.5
     - 192.5
     - 290.6
   * - slow_hot
     - 179.8
     - 214.7
     - 197.3
     - 281.6
   * - slow_cold
     - 187.1
     - 209.5
     - 200.0
     - 287.1
   * - fast_cold
     - 176.2
     - 186.1
     - 188.0
     - 295.7

cin_400_ff and rin_400_kohm are the input admittance at the fundamental with 400 mV at the
source. The class-A stage read 118.8 fF and 476 kΩ at tt with the same bench. Cascodes of 1 µm
length raised rin_kohm to 195 in a trial deck but moved duty at 400 mV to 50.8 %, and were not
kept.

On the whole macro (extracted core, mirror and detector), the negr bench
(`signoff sim signoff/xo26.toml negr --corner CORNER --samples 0`) reads rn_ohm = 444.7 at tt and
366.0 at slow_hot, against 446.0 and 367.2 with the class-A stage in the same tree. The clock
bench starts from the settled states that the regulation bench found with the class-A stage, and
at fast_cold its window of 100 cycles after 30 reads f_err_ppm = +31.9, against +19.7 with that
stage, while the envelope still moves (xi_rate_share = −0.042). With 400 cycles before the window
(`python3 benches/clock.py --lead 400` in a copy of the configuration) the two read +9.9 and
+16.1, so the difference is the preset's and not the load's.
