* stand-in for xo_buffer whose clock never moves
.subckt xo_buffer XI CLK IBUF VDD VSS
cin XI VSS 100f
rin XI VSS 500k
rsupply VDD VSS 18k
ribuf VDD IBUF 50k
rclk CLK VSS 1k
rgate gate VSS 1k
rgatep gate_p VSS 1k
.ends xo_buffer
