.subckt xo_buffer XI CLK IBUF VDD VSS

* input coupling
* bottom plate on XI, so its substrate load sits on the driven node
xcc1 gate XI sky130_fd_pr__cap_mim_m3_1 w=16 l=16
+ $ 0.5 pF, 12 kohm at 26 MHz

* self-biased input inverter
* the pmos stays at minimum length because its threshold rises steeply with l,
* and at slow_cold a long pmos would leave the trip point in deep subthreshold
xmn1 amp gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ gm/id 6.6 at tt, 20 at slow_cold, l 0.5 holds the idle current to 18 uA
xmp1 amp gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ gm/id 7.7 at tt, 19 at slow_cold, trip point 0.74 to 0.98 V

* feedback resistor, about 1 Mohm in four segments
* the bias node sees rf/(1+a), about 70 kohm against 12 kohm of the coupling capacitor at 26 MHz.
* The same rc times the gain gives a bias settling well under a microsecond after power-up
xrf1 gate fb1 VSS sky130_fd_pr__res_high_po w=0.35 l=268
xrf2 fb1 fb2 VSS sky130_fd_pr__res_high_po w=0.35 l=268
xrf3 fb2 fb3 VSS sky130_fd_pr__res_high_po w=0.35 l=268
xrf4 fb3 amp VSS sky130_fd_pr__res_high_po w=0.35 l=268

* second inverter, same geometry so its trip point tracks the first
xmn2 mid amp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ matched to xmn1
xmp2 mid amp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ matched to xmp1

* output driver
xmn3 CLK mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ minimum length for the edges into 200 fF
xmp3 CLK mid VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ $ three times xmn3 for equal edges

* estimated wire loads
cw_gate gate VSS 2f
cw_amp amp VSS 2f
cw_mid mid VSS 2f
cw_fb1 fb1 VSS 2f
cw_fb2 fb2 VSS 2f
cw_fb3 fb3 VSS 2f
cw_clk CLK VSS 5f

.ends xo_buffer
