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
L 4 -120 -50 120 -50 {}
L 4 -120 50 120 50 {}
L 4 -120 -50 -120 50 {}
L 4 120 -50 120 50 {}
L 7 -140 -30 -120 -30 {}
L 7 -140 -10 -120 -10 {}
L 7 -140 10 -120 10 {}
L 7 -140 30 -120 30 {}
L 7 120 -30 140 -30 {}
L 7 120 -10 140 -10 {}
L 7 0 -70 0 -50 {}
L 7 0 50 0 70 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=INP dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=INN dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=LATCH dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=RSTB dir=in}
B 5 137.5 -32.5 142.5 -27.5 {name=Q dir=out}
B 5 137.5 -12.5 142.5 -7.5 {name=QB dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {INP} -115 -36 0 0 0.2 0.2 {}
T {INN} -115 -16 0 0 0.2 0.2 {}
T {LATCH} -115 4 0 0 0.2 0.2 {}
T {RSTB} -115 24 0 0 0.2 0.2 {}
T {Q} 115 -36 0 1 0.2 0.2 {}
T {QB} 115 -16 0 1 0.2 0.2 {}
T {VDD} 5 -46 0 0 0.2 0.2 {}
T {VSS} 5 34 0 0 0.2 0.2 {}
T {@symname} -110 58 0 0 0.3 0.3 {}
T {@name} -110 -74 0 0 0.25 0.25 {}
T {latched comparator with SR latch;
netlisted as an instance of the hand-written
subcircuit in design/comparator.spice (no schematic below)} -120 90 0 0 0.15 0.15 {layer=8}
