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
L 4 -120 -130 120 -130 {}
L 4 -120 130 120 130 {}
L 4 -120 -130 -120 130 {}
L 4 120 -130 120 130 {}
L 7 -140 -110 -120 -110 {}
L 7 -140 -90 -120 -90 {}
L 7 120 -110 140 -110 {}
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
L 7 0 -150 0 -130 {}
L 7 0 130 0 150 {}
B 5 -142.5 -112.5 -137.5 -107.5 {name=LSP dir=in}
B 5 -142.5 -92.5 -137.5 -87.5 {name=LSN dir=in}
B 5 137.5 -112.5 142.5 -107.5 {name=OUT dir=out}
B 5 -142.5 -72.5 -137.5 -67.5 {name=VCM dir=in}
B 5 -142.5 -52.5 -137.5 -47.5 {name=S1 dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=S8 dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=S64 dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=S1B dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=S8B dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=S64B dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=IB_A1 dir=in}
B 5 -142.5 87.5 -137.5 92.5 {name=IB_A2 dir=in}
B 5 -142.5 107.5 -137.5 112.5 {name=IB_A3 dir=in}
B 5 -2.5 -152.5 2.5 -147.5 {name=VDD dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout}
T {LSP} -115 -116 0 0 0.2 0.2 {}
T {LSN} -115 -96 0 0 0.2 0.2 {}
T {OUT} 115 -116 0 1 0.2 0.2 {}
T {VCM} -115 -76 0 0 0.2 0.2 {}
T {S1} -115 -56 0 0 0.2 0.2 {}
T {S8} -115 -36 0 0 0.2 0.2 {}
T {S64} -115 -16 0 0 0.2 0.2 {}
T {S1B} -115 4 0 0 0.2 0.2 {}
T {S8B} -115 24 0 0 0.2 0.2 {}
T {S64B} -115 44 0 0 0.2 0.2 {}
T {IB_A1} -115 64 0 0 0.2 0.2 {}
T {IB_A2} -115 84 0 0 0.2 0.2 {}
T {IB_A3} -115 104 0 0 0.2 0.2 {}
T {VDD} 5 -126 0 0 0.2 0.2 {}
T {VSS} 5 114 0 0 0.2 0.2 {}
T {@symname} -110 138 0 0 0.3 0.3 {}
T {@name} -110 -154 0 0 0.25 0.25 {}
T {instrumentation amplifier, gain 1/8/64 (A1 A2 A3; opamp2s inside);
netlisted as an instance of the hand-written
subcircuit in design/pgia.spice (no schematic below)} -120 170 0 0 0.15 0.15 {layer=8}
