* stand-in for xo_buffer: 100 fF and 500 kohm at xi, a comparator that rises at 0.42 V and falls at
* 0.36 V, CLK at the level of a 3 us filter of vdd, 100 uA from vdd beside the
* sink's current through 50 kohm to ibuf. gate follows the drop across
* that resistor through a second-order filter (1 MHz, damping 0.5, 16.3 % overshoot).
* Of the two gates, the one in the name also follows vdd/2 through a 2 us filter, the other
* settles within about 2 us of the ramp
.subckt xo_buffer XI CLK IBUF VDD VSS
cin XI VSS 100f
rin XI mid 500k
vmid mid VSS 0.4
rsupply VDD VSS 18k
ribuf VDD IBUF 50k

* comparator with hysteresis, its state through a 100 ps lag
bstate state VSS v=v(XI) > 0.42 ? 1 : (v(XI) < 0.36 ? 0 : v(lag))
rlag state lag 100k
clag lag VSS 1f
rkeep lag VSS 100g
ren VDD en 3meg
cen en VSS 1p
bclk CLK VSS v=v(en)*v(lag)

* gate bias, second order from the current in ribuf
edrive drive VSS VDD IBUF 10
rdamp drive lc 159.15
lgate lc gatecore 25.33u
cgate gatecore VSS 1n
* half of vdd through 2 us, and through 0.5 us
bhalf half VSS v=v(VDD)/2
rslow half slowgate 1meg
cslow slowgate VSS 2p
bgate gate VSS v=v(gatecore)
rgatep half gate_p 1meg
cgatep gate_p VSS 2p
.ends xo_buffer
