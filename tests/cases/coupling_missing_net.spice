* tests/test_coupling.py: coupling_small.spice without the nets of branch B side N.
.subckt integ1 VIP VIN OUTP OUTN VSS
X1 tap bap sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
X2 tap rap sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
X3 tbp bbp sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
X4 tbp rbp sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
X5 tan ban sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
X6 tan ran sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
X9 sump OUTP sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
X10 sumn OUTN sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
Cw0 tap bap 30f
Cw1 bap tap 2.0e-15
Cw2 tbp bbp 2.2e-14
Cw3 tan ban 22f
Cw5 tap rap 20f
Cw6 tbp rbp 20f
Cw7 tan ran 20f
Cw9 tbp rap 4f
Cw10 sump bap 1f
Cw11 sump bbp 1f
Cw12 tap VSS 50f
Cw13 sump OUTP 300f
.ends
