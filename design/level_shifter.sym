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
L 4 -120 -140 120 -140 {}
L 4 -120 140 120 140 {}
L 4 -120 -140 -120 140 {}
L 4 120 -140 120 140 {}
L 7 -140 -120 -120 -120 {}
L 7 -140 -100 -120 -100 {}
L 7 -140 -80 -120 -80 {}
L 7 -140 -60 -120 -60 {}
L 7 -140 -40 -120 -40 {}
L 7 -140 -20 -120 -20 {}
L 7 -140 0 -120 0 {}
L 7 -140 20 -120 20 {}
L 7 -140 40 -120 40 {}
L 7 -140 60 -120 60 {}
L 7 -140 80 -120 80 {}
L 7 120 -120 140 -120 {}
L 7 120 -100 140 -100 {}
L 7 -140 100 -120 100 {}
L 7 -140 120 -120 120 {}
L 7 0 -160 0 -140 {}
L 7 0 140 0 160 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=INP dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=INN dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=SHORT dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=T7 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=T6 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=T5 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=T4 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=T3 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=T2 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=T1 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=T0 dir=in}
B 5 137.5 -122.5 142.5 -117.5 {name=LSP dir=out}
B 5 137.5 -102.5 142.5 -97.5 {name=LSN dir=out}
B 5 -142.5 97.5 -137.5 102.5 {name=IB_LS dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=IU_REF dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {INP} -115 -126 0 0 0.2 0.2 {}
T {INN} -115 -106 0 0 0.2 0.2 {}
T {SHORT} -115 -86 0 0 0.2 0.2 {}
T {T7} -115 -66 0 0 0.2 0.2 {}
T {T6} -115 -46 0 0 0.2 0.2 {}
T {T5} -115 -26 0 0 0.2 0.2 {}
T {T4} -115 -6 0 0 0.2 0.2 {}
T {T3} -115 14 0 0 0.2 0.2 {}
T {T2} -115 34 0 0 0.2 0.2 {}
T {T1} -115 54 0 0 0.2 0.2 {}
T {T0} -115 74 0 0 0.2 0.2 {}
T {LSP} 115 -126 0 1 0.2 0.2 {}
T {LSN} 115 -106 0 1 0.2 0.2 {}
T {IB_LS} -115 94 0 0 0.2 0.2 {}
T {IU_REF} -115 114 0 0 0.2 0.2 {}
T {VDD} 5 -136 0 0 0.2 0.2 {}
T {VSS} 5 124 0 0 0.2 0.2 {}
T {@symname} -110 148 0 0 0.3 0.3 {}
T {@name} -110 -164 0 0 0.25 0.25 {}
T {PMOS source followers with the 8-bit trim;
netlisted as an instance of the hand-written
subcircuit in design/level_shifter.spice (no schematic below)} -120 180 0 0 0.15 0.15 {layer=8}
