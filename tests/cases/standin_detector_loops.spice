* stand-in for xo_detector with its inner nodes: the transfer of standin_detector.spice, and two
* linear loops in the places of the bias loop (y to x) and the diode loop (d2 to pg)
.subckt xo_detector XI VDET VREF IDB VDD VSS
bref VREF VSS v=0.5
bdet VDET VSS v=0.05+1.5707963*abs(v(XI)-0.4)
bgd gd VSS v=v(XI)+0.5
bsd sd VSS v=v(VDET)+0.23
bsr sr VSS v=0.73
vvb vb VSS 0.97
vnd nd VSS 0.6
ridb VDD IDB 10k
cxi XI VSS 1p
rxi XI VSS 1meg

* bias loop: 100 at dc, poles at 1 MHz and 10 MHz
vy ybias VSS 1.0
ry y ybias 100k
cy y VSS 1.5915p
vx xbias VSS 0.4
rx x xbias 100k
cx x VSS 0.15915p
gforward VSS x y ybias 1e-4
gback VSS y x xbias -1e-4

* diode loop: 10 at dc, poles at 100 kHz and 100 MHz
vd d2bias VSS 1.2
rd d2 d2bias 100k
cd d2 VSS 15.915p
vp pgbias VSS 0.9
rp pg pgbias 10k
cp pg VSS 0.15915p
gforward2 VSS pg d2 d2bias 1e-4
gback2 VSS d2 pg pgbias -1e-4
.ends xo_detector
