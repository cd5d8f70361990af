v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -120 -250 120 -250 {}
L 4 -120 250 120 250 {}
L 4 -120 -250 -120 250 {}
L 4 120 -250 120 250 {}
L 7 -140 -230 -120 -230 {}
L 7 -140 -210 -120 -210 {}
L 7 120 -230 140 -230 {}
L 7 120 -210 140 -210 {}
L 7 -140 -190 -120 -190 {}
L 7 -140 -170 -120 -170 {}
L 7 -140 -150 -120 -150 {}
L 7 -140 -130 -120 -130 {}
L 7 -140 -110 -120 -110 {}
L 7 -140 -90 -120 -90 {}
L 7 -140 -70 -120 -70 {}
L 7 -140 -50 -120 -50 {}
L 7 -140 -30 -120 -30 {}
L 7 -140 -10 -120 -10 {}
L 7 -140 10 -120 10 {}
L 7 -140 30 -120 30 {}
L 7 -140 50 -120 50 {}
L 7 -140 70 -120 70 {}
L 7 -140 90 -120 90 {}
L 7 -140 110 -120 110 {}
L 7 -140 130 -120 130 {}
L 7 -140 150 -120 150 {}
L 7 -140 170 -120 170 {}
L 7 -140 190 -120 190 {}
L 7 -140 210 -120 210 {}
L 7 -140 230 -120 230 {}
L 7 0 -270 0 -250 {}
L 7 0 250 0 270 {}
B 5 -142.5 -232.5 -137.5 -227.5 {name=VIP dir=in}
B 5 -142.5 -212.5 -137.5 -207.5 {name=VIN dir=in}
B 5 137.5 -232.5 142.5 -227.5 {name=OUTP dir=out}
B 5 137.5 -212.5 142.5 -207.5 {name=OUTN dir=out}
B 5 -142.5 -192.5 -137.5 -187.5 {name=VCM dir=in}
B 5 -142.5 -172.5 -137.5 -167.5 {name=VREFP dir=in}
B 5 -142.5 -152.5 -137.5 -147.5 {name=VREFN dir=in}
B 5 -142.5 -132.5 -137.5 -127.5 {name=P1 dir=in}
B 5 -142.5 -112.5 -137.5 -107.5 {name=P1B dir=in}
B 5 -142.5 -92.5 -137.5 -87.5 {name=P2 dir=in}
B 5 -142.5 -72.5 -137.5 -67.5 {name=P2B dir=in}
B 5 -142.5 -52.5 -137.5 -47.5 {name=P1E dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=P1EB dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=P2E dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=P2EB dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=DAP dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=DAPB dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=DAN dir=in}
B 5 -142.5 87.5 -137.5 92.5 {name=DANB dir=in}
B 5 -142.5 107.5 -137.5 112.5 {name=DBP dir=in}
B 5 -142.5 127.5 -137.5 132.5 {name=DBPB dir=in}
B 5 -142.5 147.5 -137.5 152.5 {name=DBN dir=in}
B 5 -142.5 167.5 -137.5 172.5 {name=DBNB dir=in}
B 5 -142.5 187.5 -137.5 192.5 {name=RST dir=in}
B 5 -142.5 207.5 -137.5 212.5 {name=RSTB dir=in}
B 5 -142.5 227.5 -137.5 232.5 {name=IB dir=in}
B 5 -2.5 -272.5 2.5 -267.5 {name=VDD dir=inout}
B 5 -2.5 267.5 2.5 272.5 {name=VSS dir=inout}
T {VIP} -115 -236 0 0 0.2 0.2 {}
T {VIN} -115 -216 0 0 0.2 0.2 {}
T {OUTP} 115 -236 0 1 0.2 0.2 {}
T {OUTN} 115 -216 0 1 0.2 0.2 {}
T {VCM} -115 -196 0 0 0.2 0.2 {}
T {VREFP} -115 -176 0 0 0.2 0.2 {}
T {VREFN} -115 -156 0 0 0.2 0.2 {}
T {P1} -115 -136 0 0 0.2 0.2 {}
T {P1B} -115 -116 0 0 0.2 0.2 {}
T {P2} -115 -96 0 0 0.2 0.2 {}
T {P2B} -115 -76 0 0 0.2 0.2 {}
T {P1E} -115 -56 0 0 0.2 0.2 {}
T {P1EB} -115 -36 0 0 0.2 0.2 {}
T {P2E} -115 -16 0 0 0.2 0.2 {}
T {P2EB} -115 4 0 0 0.2 0.2 {}
T {DAP} -115 24 0 0 0.2 0.2 {}
T {DAPB} -115 44 0 0 0.2 0.2 {}
T {DAN} -115 64 0 0 0.2 0.2 {}
T {DANB} -115 84 0 0 0.2 0.2 {}
T {DBP} -115 104 0 0 0.2 0.2 {}
T {DBPB} -115 124 0 0 0.2 0.2 {}
T {DBN} -115 144 0 0 0.2 0.2 {}
T {DBNB} -115 164 0 0 0.2 0.2 {}
T {RST} -115 184 0 0 0.2 0.2 {}
T {RSTB} -115 204 0 0 0.2 0.2 {}
T {IB} -115 224 0 0 0.2 0.2 {}
T {VDD} 5 -246 0 0 0.2 0.2 {}
T {VSS} 5 234 0 0 0.2 0.2 {}
T {@symname} -110 258 0 0 0.3 0.3 {}
T {@name} -110 -274 0 0 0.25 0.25 {}
T {second integrator, double-sampled SC;
netlisted as an instance of the hand-written
subcircuit in design/integ2.spice (no schematic below)} -120 290 0 0 0.15 0.15 {layer=8}
