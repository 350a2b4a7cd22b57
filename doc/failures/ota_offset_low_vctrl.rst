OTA offset at the 60 Ω operating point
======================================

Symptom
-------

With the regulation bench preset close to its settled state, the extracted loop with a 60 Ω
crystal came to rest with the OTA inputs 0.94 mV apart at slow_hot (XI 415.1 mV, VCTRL 0.745 V,
envelope flat), against the bench's 1 mV limit. The loop was settled, so no longer run would
have balanced it.

Cause
-----

The OTA's load was sized so that its diode sits near a regulated VCTRL of 0.88 V. Since the steal
device became nfet_01v8_lvt, a 60 Ω crystal regulates at VCTRL = 0.73 V to 0.78 V and a 15 Ω one
at 0.81 V to 0.89 V. At 0.75 V the drain voltages of the load differ by about 0.13 V, and with
35.6 dB of gain at slow_hot (the pair at l = 1 µm is close to triode at the top of the range)
the OTA bench read 0.75 mV of systematic offset there.

Fix
---

The input pair went to l = 2 µm at the same width, which raises the gain to 43.4 dB at slow_hot
and 49 dB to 53 dB elsewhere, and the load to w = 0.6 µm, which puts the zero-offset point at
VCTRL = 0.78 V to 0.84 V, inside the regulated range. The OTA bench now prints the offset at both
ends of that range (offset_range_mv): 0.40 mV at slow_hot. The tail keeps 155 mV of margin at
slow_cold.
