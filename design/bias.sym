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
L 4 -120 -80 120 -80 {}
L 4 -120 80 120 80 {}
L 4 -120 -80 -120 80 {}
L 4 120 -80 120 80 {}
L 7 -140 -60 -120 -60 {}
L 7 -140 -40 -120 -40 {}
L 7 120 -60 140 -60 {}
L 7 120 -40 140 -40 {}
L 7 120 -20 140 -20 {}
L 7 120 0 140 0 {}
L 7 120 20 140 20 {}
L 7 120 40 140 40 {}
L 7 120 60 140 60 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VREFP dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VREFN dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=IB_LS dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=IU_REF dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=IB_A1 dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=IB_A2 dir=out}
B 5 137.5 17.5 142.5 22.5 {name=IB_A3 dir=out}
B 5 137.5 37.5 142.5 42.5 {name=IB_OTA1 dir=out}
B 5 137.5 57.5 142.5 62.5 {name=IB_OTA2 dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VREFP} -115 -66 0 0 0.2 0.2 {}
T {VREFN} -115 -46 0 0 0.2 0.2 {}
T {IB_LS} 115 -66 0 1 0.2 0.2 {}
T {IU_REF} 115 -46 0 1 0.2 0.2 {}
T {IB_A1} 115 -26 0 1 0.2 0.2 {}
T {IB_A2} 115 -6 0 1 0.2 0.2 {}
T {IB_A3} 115 14 0 1 0.2 0.2 {}
T {IB_OTA1} 115 34 0 1 0.2 0.2 {}
T {IB_OTA2} 115 54 0 1 0.2 0.2 {}
T {VDD} 5 -76 0 0 0.2 0.2 {}
T {VSS} 5 64 0 0 0.2 0.2 {}
T {@symname} -110 88 0 0 0.3 0.3 {}
T {@name} -110 -104 0 0 0.25 0.25 {}
T {references and bias currents from VREFP - VREFN over R_REF;
netlisted as an instance of the hand-written
subcircuit in design/bias.spice (no schematic below)} -120 120 0 0 0.15 0.15 {layer=8}
