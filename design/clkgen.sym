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
L 4 -140 -290 140 -290 {}
L 4 -140 290 140 290 {}
L 4 -140 -290 -140 290 {}
L 4 140 -290 140 290 {}
L 7 -160 -270 -140 -270 {}
L 7 -160 -250 -140 -250 {}
L 7 -160 -230 -140 -230 {}
L 7 -160 -210 -140 -210 {}
L 7 -160 -190 -140 -190 {}
L 7 140 -270 160 -270 {}
L 7 140 -250 160 -250 {}
L 7 140 -230 160 -230 {}
L 7 140 -210 160 -210 {}
L 7 140 -190 160 -190 {}
L 7 140 -170 160 -170 {}
L 7 140 -150 160 -150 {}
L 7 140 -130 160 -130 {}
L 7 140 -110 160 -110 {}
L 7 140 -90 160 -90 {}
L 7 140 -70 160 -70 {}
L 7 140 -50 160 -50 {}
L 7 140 -30 160 -30 {}
L 7 140 -10 160 -10 {}
L 7 140 10 160 10 {}
L 7 140 30 160 30 {}
L 7 140 50 160 50 {}
L 7 140 70 160 70 {}
L 7 140 90 160 90 {}
L 7 140 110 160 110 {}
L 7 140 130 160 130 {}
L 7 140 150 160 150 {}
L 7 140 170 160 170 {}
L 7 140 190 160 190 {}
L 7 140 210 160 210 {}
L 7 140 230 160 230 {}
L 7 140 250 160 250 {}
L 7 140 270 160 270 {}
L 7 0 -310 0 -290 {}
L 7 0 290 0 310 {}
B 5 -162.5 -272.5 -157.5 -267.5 {name=CLK dir=in}
B 5 -162.5 -252.5 -157.5 -247.5 {name=RSTN dir=in}
B 5 -162.5 -232.5 -157.5 -227.5 {name=Q dir=in}
B 5 -162.5 -212.5 -157.5 -207.5 {name=G1 dir=in}
B 5 -162.5 -192.5 -157.5 -187.5 {name=G0 dir=in}
B 5 157.5 -272.5 162.5 -267.5 {name=P1 dir=out}
B 5 157.5 -252.5 162.5 -247.5 {name=P1B dir=out}
B 5 157.5 -232.5 162.5 -227.5 {name=P2 dir=out}
B 5 157.5 -212.5 162.5 -207.5 {name=P2B dir=out}
B 5 157.5 -192.5 162.5 -187.5 {name=P1E dir=out}
B 5 157.5 -172.5 162.5 -167.5 {name=P1EB dir=out}
B 5 157.5 -152.5 162.5 -147.5 {name=P2E dir=out}
B 5 157.5 -132.5 162.5 -127.5 {name=P2EB dir=out}
B 5 157.5 -112.5 162.5 -107.5 {name=DAP dir=out}
B 5 157.5 -92.5 162.5 -87.5 {name=DAPB dir=out}
B 5 157.5 -72.5 162.5 -67.5 {name=DAN dir=out}
B 5 157.5 -52.5 162.5 -47.5 {name=DANB dir=out}
B 5 157.5 -32.5 162.5 -27.5 {name=DBP dir=out}
B 5 157.5 -12.5 162.5 -7.5 {name=DBPB dir=out}
B 5 157.5 7.5 162.5 12.5 {name=DBN dir=out}
B 5 157.5 27.5 162.5 32.5 {name=DBNB dir=out}
B 5 157.5 47.5 162.5 52.5 {name=LATCH dir=out}
B 5 157.5 67.5 162.5 72.5 {name=RST dir=out}
B 5 157.5 87.5 162.5 92.5 {name=RSTB dir=out}
B 5 157.5 107.5 162.5 112.5 {name=BS dir=out}
B 5 157.5 127.5 162.5 132.5 {name=D1 dir=out}
B 5 157.5 147.5 162.5 152.5 {name=D0 dir=out}
B 5 157.5 167.5 162.5 172.5 {name=S1 dir=out}
B 5 157.5 187.5 162.5 192.5 {name=S8 dir=out}
B 5 157.5 207.5 162.5 212.5 {name=S64 dir=out}
B 5 157.5 227.5 162.5 232.5 {name=S1B dir=out}
B 5 157.5 247.5 162.5 252.5 {name=S8B dir=out}
B 5 157.5 267.5 162.5 272.5 {name=S64B dir=out}
B 5 -2.5 -312.5 2.5 -307.5 {name=VDD dir=inout}
B 5 -2.5 307.5 2.5 312.5 {name=VSS dir=inout}
T {CLK} -135 -276 0 0 0.2 0.2 {}
T {RSTN} -135 -256 0 0 0.2 0.2 {}
T {Q} -135 -236 0 0 0.2 0.2 {}
T {G1} -135 -216 0 0 0.2 0.2 {}
T {G0} -135 -196 0 0 0.2 0.2 {}
T {P1} 135 -276 0 1 0.2 0.2 {}
T {P1B} 135 -256 0 1 0.2 0.2 {}
T {P2} 135 -236 0 1 0.2 0.2 {}
T {P2B} 135 -216 0 1 0.2 0.2 {}
T {P1E} 135 -196 0 1 0.2 0.2 {}
T {P1EB} 135 -176 0 1 0.2 0.2 {}
T {P2E} 135 -156 0 1 0.2 0.2 {}
T {P2EB} 135 -136 0 1 0.2 0.2 {}
T {DAP} 135 -116 0 1 0.2 0.2 {}
T {DAPB} 135 -96 0 1 0.2 0.2 {}
T {DAN} 135 -76 0 1 0.2 0.2 {}
T {DANB} 135 -56 0 1 0.2 0.2 {}
T {DBP} 135 -36 0 1 0.2 0.2 {}
T {DBPB} 135 -16 0 1 0.2 0.2 {}
T {DBN} 135 4 0 1 0.2 0.2 {}
T {DBNB} 135 24 0 1 0.2 0.2 {}
T {LATCH} 135 44 0 1 0.2 0.2 {}
T {RST} 135 64 0 1 0.2 0.2 {}
T {RSTB} 135 84 0 1 0.2 0.2 {}
T {BS} 135 104 0 1 0.2 0.2 {}
T {D1} 135 124 0 1 0.2 0.2 {}
T {D0} 135 144 0 1 0.2 0.2 {}
T {S1} 135 164 0 1 0.2 0.2 {}
T {S8} 135 184 0 1 0.2 0.2 {}
T {S64} 135 204 0 1 0.2 0.2 {}
T {S1B} 135 224 0 1 0.2 0.2 {}
T {S8B} 135 244 0 1 0.2 0.2 {}
T {S64B} 135 264 0 1 0.2 0.2 {}
T {VDD} 5 -286 0 0 0.2 0.2 {}
T {VSS} 5 274 0 0 0.2 0.2 {}
T {@symname} -130 298 0 0 0.3 0.3 {}
T {@name} -130 -314 0 0 0.25 0.25 {}
T {phases, DAC drivers, comparator clock, bits, gain decode;
netlisted as an instance of the hand-written
subcircuit in design/clkgen.spice (no schematic below)} -140 330 0 0 0.15 0.15 {layer=8}
