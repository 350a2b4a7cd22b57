* stand-in for xo_mirror for the mirror bench: 300 uA into ib less a steal that rises linearly
* from vctrl 0.5 V to 1.0 V and leaves 25 uA above it, 100 uA with tm high, known levels inside
.subckt xo_mirror IREF TM VCTRL IB ILS IDB IOTA IBUF VDD VSS
bib VDD IB i=(v(TM) > 0.9 ? 100u : 300u - 275u*min(max((v(VCTRL) - 0.5)/0.5, 0), 1))*(1 + 0.1*(v(VDD) - v(IB)))
rils ILS VSS 30k
ridb IDB VSS 100k
riota IOTA VSS 100k
ribuf IBUF VSS 100k
rref IREF VSS 100k
rvctrl VCTRL VSS 1meg
rpa VDD pa 1k
rpa2 pa VSS 2k
rng VDD ng 2k
rng2 ng VSS 1k
rga VDD ga 1k
rga2 ga VSS 5k
rnc VDD nc 3k
rnc2 nc VSS 1k
rpc1 VDD VPC 1k
rpc2 VPC VSS 1k
rpct VDD vpct 1k
rpct2 vpct VSS 3k
rpd1 VDD PD2 2k
rpd2 PD2 VSS 1k
.ends xo_mirror
