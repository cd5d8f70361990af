* opamp2s: NMOS-input folded cascode + common-source second stage, RC Miller.
* Used three times in pgia (A1, A2, A3). Ports: INP INN OUT IB VDD VSS.
* IB: 10 uA sourced into the pin by the bias block; every bias here is made
* from it. Current from VDD at tt: 2 x 30 uA (folding sources) + 60 uA (second
* stage) + 15 uA (cascode bias branches): 150 uA with IB at tt (opamp_ac).
* Junction areas: ad = as = 0.29 um * w, pd = ps = 2 * (w + 0.29 um), one finger.
.subckt opamp2s INP INN OUT IB VDD VSS

* ---- bias from IB ---------------------------------------------------------
* MB1: diode for IB; the tail mirrors it 4:1, w/l large so that the tail
* keeps saturation with 0.15 V of drain-source at the 0.45 V input floor.
XMB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* MB2: sinks 10 uA from the PMOS bias diode (makes VBP).
XMB2 vbpd IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* MB3: sinks 5 uA through the PMOS cascode-bias diode (makes VBPC).
XMB3 vbpc IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* PMOS bias diode: one unit of the degenerated PMOS source (pfet w=16 l=4 over
* 25 k), so each source below is an integer number of the same unit.
XRPB VDD spb VSS sky130_fd_pr__res_high_po w=1.41 l=110
XMPB vbpd vbpd spb VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* VBPC diode: long, narrow PMOS so its |Vgs| (about 1.0 V) leaves the folding
* sources 0.25 V of degeneration plus their Vdsat.
XMPC vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBNC: 5 uA from a half-unit PMOS source into a narrow NMOS diode over
* 70 k (about 1.25 V): the cascodes' Vgs plus the bottom mirror's 0.2 V of
* degeneration and its Vdsat.
XRPN VDD spn VSS sky130_fd_pr__res_high_po w=1.41 l=221
XMPN vbnc vbpd spn VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNC vbnc vbnc snc VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRNC snc VSS VSS sky130_fd_pr__res_high_po w=1.41 l=310

* ---- first stage ----------------------------------------------------------
* Tail: 40 uA (4 x MB1), short enough to stay saturated at 0.15 V.
XM5 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
* Input pair: lvt for headroom at the 0.45 V floor; 4 x (100/2) = 800 um2 each
* for flicker (weak inversion at 20 uA, gm about 0.45 mS). Separate instances:
* each mismatches on its own draw.
XM1 f2 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=2 mult=4 m=4 ad=29 as=29 pd=200.6 ps=200.6
XM2 f1 INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=2 mult=4 m=4 ad=29 as=29 pd=200.6 ps=200.6
* Folding sources: 3 units each (30 uA), 8.3 k degeneration (0.25 V) so that
* gm_eff is about 1/(8.3 k) = 0.12 mS, 0.2 of the pair's gm: their flicker
* and offset reach the input divided by 5.
XR3 VDD s3 VSS sky130_fd_pr__res_high_po w=1.41 l=110 mult=3 m=3
XR4 VDD s4 VSS sky130_fd_pr__res_high_po w=1.41 l=110 mult=3 m=3
XM3 f1 vbpd s3 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 mult=3 m=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM4 f2 vbpd s4 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 mult=3 m=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
* PMOS cascodes: 10 uA each, wide and short for a low Vgs and a fast fold.
XM6 d1 vbpc f1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM7 x vbpc f2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* NMOS cascodes.
XM8 d1 vbnc n1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9 x vbnc n2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Bottom mirror (low-voltage cascode, gate on d1): 160 um2 each for flicker,
* over 20 k (0.2 V) so that gm_eff is about 0.035 mS, under 0.1 of the pair's.
* lvt: its gate, d1, sits about 0.15 V lower than with nfet_01v8 (0.80 V
* against 0.92-1.0 V at tt), which the PMOS cascode above needs at 1.62 V:
* with nfet_01v8 that cascode fell into triode (55 mV of Vds) and one
* mismatch sample's offset moved 850 uV between 1.62 and 1.8 V (trim_op,
* tt sample 18); with lvt it moves 26 uV (same sample, same run folder).
XM10 n1 d1 s10 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.6 ps=40.6
XM11 n2 d1 s11 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.6 ps=40.6
XR10 s10 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=88
XR11 s11 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=88

* ---- second stage ---------------------------------------------------------
* Common source, 60 uA: gm about 0.8 mS puts its pole (2 pF load) above 2x GBW.
XM12 OUT x VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
* Load: 6 units of the PMOS source.
XR13 VDD s13 VSS sky130_fd_pr__res_high_po w=1.41 l=110 mult=6 m=6
XM13 OUT vbpd s13 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 mult=6 m=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Miller compensation: Cc = 2 x 1.8 pF (30 x 30 um MIM) = 3.6 pF sets
* GBW = gm1 / (2 pi Cc), about 20 MHz from the slope (opamp_ac, tt).
* Rz = 5.7 k (221 + 225.3 ohm/um x 24.25 um), above 1/gm2 (1 k): its left-half-
* plane zero near 10 MHz buys the phase the folding node and the PGIA's
* inverting-input poles take (stability bench: 3 k gave 36 deg at ff_hot in
* A1/A2's common-mode loop, 5.7 k gives 55 deg). Cost: a shelf near gm1 Rz
* (about 8 dB), so unity feedback straight into 2 pF is marginal (opamp_ac).
XCC1 OUT cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC2 OUT cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRZ cz x VSS sky130_fd_pr__res_high_po w=1.41 l=24
.ends opamp2s
