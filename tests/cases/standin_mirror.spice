* stand-in for xo_mirror: 300 uA into ib, 100 uA with tm high, unequal sinks on the other pins
.subckt xo_mirror IREF TM VCTRL IB ILS IDB IOTA IBUF VDD VSS
bib VDD IB i=300u-200u*v(TM)/v(VDD)
rils ILS VSS 65k
ridb IDB VSS 130k
riota IOTA VSS 37.5k
ribuf IBUF VSS 55k
rref IREF VSS 100k
rvctrl VCTRL VSS 1meg
rpc1 VDD VPC 1k
rpc2 VPC VSS 1k
rpd1 VDD PD2 2k
rpd2 PD2 VSS 1k
.ends xo_mirror
