.include xo_core.spice
.include xo_mirror.spice
.include xo_detector.spice
.include xo_ota.spice
.include xo_buffer.spice

.subckt xo26 VDD VSS XI XO IREF TM CLK

xcore XI XO ILS VSS xo_core
xmirror IREF TM VCTRL XO ILS IDB IOTA IBUF VDD VSS xo_mirror
xdetector XI VDET VREF IDB VDD VSS xo_detector
xota VDET VREF VCTRL IOTA VDD VSS xo_ota
xbuffer XI CLK IBUF VDD VSS xo_buffer

* estimated wire loads
cw_vctrl VCTRL VSS 10f
cw_vdet VDET VSS 10f
cw_vref VREF VSS 10f
cw_idb IDB VSS 10f
cw_iota IOTA VSS 10f
cw_ibuf IBUF VSS 10f
.ends xo26
