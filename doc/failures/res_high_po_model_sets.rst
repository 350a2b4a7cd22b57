Poly resistor sized in the wrong model set
==========================================

Symptom
-------

Magic extracts a 0.35 µm res_high_po segment as ``sky130_fd_pr__res_high_po_0p35``. A first
segmentation of the core's resistors was sized with that name in the kit's
``libs.tech/ngspice`` models, where it is a separate fit that reads about 13 % above the generic
``res_high_po w=0.35`` at tt (44.8 kΩ against 39.8 kΩ for l = 40 µm, ngspice operating point).
R_LS was shortened from 42 µm to 37.1 µm and R_B became 16 segments of 34.4 µm. In the core bench
(``signoff sim signoff/xo26.toml core``) XO then sat at 1.069 V instead of 1.125 V at slow_hot,
and the lowest XO at the XI crest fell from 192 mV to 160 mV at fast_cold.

Cause
-----

The sign-off simulations use the kit's ``libs.tech/combined`` models, in which the ``_0p35`` and
``_0p69`` names are wrappers of the generic model at w = 0.35 and 0.69 µm. The shortened segments
therefore lost 11.7 % of their resistance, and ΔV across R_LS fell with it.

Fix
---

The segments are sized in the combined models, where a w = 0.35 µm segment costs a head of about
0.7 kΩ. R_LS stays one segment of 42 µm, and R_B is 16 segments of 39.1 µm (637.8 kΩ against
637.7 kΩ for one l = 640 µm device at tt). The schematic keeps the generic name, LVS matches it to
the extracted ``_0p35`` devices, and the core bench reads the former operating point again
(XO 1.125 V at slow_hot, 1.050 V at fast_cold). Resistor values for any block are checked with
the header that ``signoff sim`` writes into its run folder, never with ``sky130.lib.spice`` of
``libs.tech/ngspice``.
