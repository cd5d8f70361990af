* opamp2s: NMOS-input folded cascode + common-source second stage, RC Miller.
* Used three times in pgia (A1, A2, A3). Ports: INP INN OUT IB VDD VSS.
* IB: 10 uA sourced into the pin by the bias block; every bias here is made
* from it. Current from VDD: 2 x 30 uA (folding sources) + 60 uA (second
* stage) + 10 uA (VBP diode) + 3 x 5 uA (VBNC, VBPC and VBPL branches):
* 145 uA with IB = 10 uA.
* Headroom (the shared design review, L1 and L10): at 1.62 V every device of
* the signal path keeps its Vds above its Vdsat over the level shifter's
* whole output window; benches/headroom.sp prints the margins.
* Junction areas: ad = as = 0.29 um * w, pd = ps = 2 * (w + 0.29 um), one finger.
.subckt opamp2s INP INN OUT IB VDD VSS

* ---- bias from IB ---------------------------------------------------------
* NMOS unit: nfet_01v8 w = 40, l = 1 at 10 uA (W/L 40: Vdsat 0.05-0.07 V),
* so that the tail, four units, keeps saturation at the lowest input
* (ff, 85 C, INP = -250 mV: the tail sits about 0.13 V above VSS; with a
* W/L of 10 unit it kept 14 mV over Vdsat, review L10).
* MB1: diode for IB.
XMB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
* MB2: one unit, sinks 10 uA from the PMOS unit diode (makes VBP).
XMB2 vbpd IB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
* MB3, MB4: half units, 5 uA each, for the VBPC replica and the VBPL diode.
XMB3 vbpc IB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB4 vbpl IB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* PMOS unit: pfet_01v8_lvt w = 32, l = 2 (64 um2, the area of the first
* cut's 16/4 for the same flicker and Vth mismatch, at 4x its W/L: Vdsat
* 0.13-0.19 V at 10 uA instead of 0.21-0.33 V) over a 25 k res_high_po
* (0.25 V of degeneration). The unit's diode sets VBP; each source below is
* an integer number of units.
XRPB VDD spb VSS sky130_fd_pr__res_high_po w=1.41 l=110
XMPB vbpd vbpd spb VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* VBPC, the PMOS cascodes' gate, from a replica of the folding source's own
* drop (review L1): 5 uA through two 25 k segments in series drops the same
* 0.25 V as the sources' degeneration (same segment, so the same share of
* head and body), and a narrow lvt diode of the cascodes' length hangs from
* it: VBPC = VDD - 0.25 V - |Vgs(MPC)|. The cascode's source (f1, f2) then
* sits |Vgs(MPC)| - |Vgs(M6)| under the sources' resistor node: that is
* the sources' Vds, the same at every supply (w = 1, l = 1.5 at 5 uA
* against M6's w = 30 at 10 uA: 15x the current density; it leaves the
* sources 89 mV and the cascodes 110 mV over Vdsat at the worst corners,
* headroom), while the supply's whole change falls on the cascodes. The
* first cut's standard pfet diode from VDD left the cascode 74 mV of Vds
* at ff, 85 C, 1.62 V, and a mismatch sample's offset moved 714 uV there.
XRPC1 VDD spc1 VSS sky130_fd_pr__res_high_po w=1.41 l=110
XRPC2 spc1 spc VSS sky130_fd_pr__res_high_po w=1.41 l=110
XMPC vbpc vbpc spc VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VBPL, the second stage's load gate: a plain lvt diode at 5 uA, no
* degeneration, so the load needs only its Vdsat under VDD (0.13-0.19 V).
* The first cut's load, 6 degenerated units, needed 0.25 V + Vdsat: it went
* 42 mV into triode with A1's output at 1.22 V (ss, -40 C, 1.62 V, +250 mV)
* and 66 mV with A3's at 1.09 V (ff, 85 C, 1.62 V) (review L10).
XMPL vbpl vbpl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* VBNC: 5 uA from a half-unit PMOS source into a narrow NMOS diode over
* 44 k (about 1.1-1.2 V): the NMOS cascodes' Vgs plus the bottom mirror's
* drain room, split so that the x-side cascode (its drain at the second
* stage's Vgs, 0.6 V) and the mirror below it both keep 70 mV or more over
* Vdsat (headroom; 70 k left the x-side cascode 38 mV in triode at ff,
* 85 C, 1.98 V).
XRPN VDD spn VSS sky130_fd_pr__res_high_po w=1.41 l=221
XMPN vbnc vbpd spn VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNC vbnc vbnc snc VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRNC snc VSS VSS sky130_fd_pr__res_high_po w=1.41 l=194

* ---- bias-line filters ----------------------------------------------------
* Each bias line reaches its gates through 100 k (res_high_po w = 0.35,
* l = 100) with a 400 um2 MOS capacitor (about 3.4 pF, to the rail its
* gates are referred to): a pole near 0.5 MHz. The bias devices' noise
* (MB1..MB4, the diodes) is common mode and cancels at low frequency, but
* not above the mirror's pole: in A3 it made most of OUT's noise above
* 10 MHz (the noise bench's gain-1 run at tt with ngspice's per-device
* summary: 208 uV of 343 uV from MB1 alone), which the
* modulator's sampling folds into band (review L4). The gates draw no
* current, so the filters set no bias; they also lifted the A1/A2 loops'
* gain margins by about 2 dB (stability).
XRF1 IB ibt VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCF1 VSS ibt VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRF2 vbpd vbpf VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCF2 VDD vbpf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRF3 vbpc vbcf VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCF3 VDD vbcf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRF4 vbpl vblf VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCF4 VDD vblf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- first stage ----------------------------------------------------------
* Tail: 40 uA, four NMOS units (one draw for the four, MB1's geometry).
XM5 tail ibt VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 mult=4 m=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
* Input pair: lvt for headroom at the 0.45 V floor; 4 x (100/2) = 800 um2 each
* for flicker (weak inversion at 20 uA, gm about 0.45 mS). Separate instances:
* each mismatches on its own draw.
XM1 f2 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=2 mult=4 m=4 ad=29 as=29 pd=200.6 ps=200.6
XM2 f1 INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=2 mult=4 m=4 ad=29 as=29 pd=200.6 ps=200.6
* Folding sources: 3 units each (30 uA), 8.3 k degeneration (0.25 V) so that
* gm_eff is about 1/(8.3 k) = 0.12 mS, under 0.3 of the pair's gm: their
* flicker and offset reach the input divided by 4 or more.
XR3 VDD s3 VSS sky130_fd_pr__res_high_po w=1.41 l=110 mult=3 m=3
XR4 VDD s4 VSS sky130_fd_pr__res_high_po w=1.41 l=110 mult=3 m=3
XM3 f1 vbpf s3 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 mult=3 m=3 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM4 f2 vbpf s4 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 mult=3 m=3 ad=9.28 as=9.28 pd=64.58 ps=64.58
* PMOS cascodes: 10 uA each, gate at VBPC (above). l = 1.5 for their
* gm/gds (about 40, against 21 at l = 0.5): the first stage's output
* resistance is this times the folding node's, and the op-amp drives the
* string and A3's inputs, so the loop gain at gain 64 sets the gain's
* error and its drift (review L3: at l = 0.5, with a 32 k string, gain 64
* drifted up to 0.09 % over -40..85 C; at l = 1.5 with the 64 k string
* 0.03 %, pgia_gain at ss_cold).
* W/L = 20 keeps Vdsat near 0.15 V; the gate area (45 um2) on the folding
* node stays small enough for the loops' margins (stability).
XM6 d1 vbcf f1 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM7 x vbcf f2 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* NMOS cascodes: w = 16 for Vdsat under 0.1 V (w = 4 ran at 0.15 V).
XM8 d1 vbnc n1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM9 x vbnc n2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Bottom mirror (low-voltage cascode, gate on d1): lvt w = 56, l = 2.8
* (157 um2 each for flicker) over 20 k (0.2 V), so that gm_eff is about
* 0.04 mS, under 0.1 of the pair's. W/L = 20 holds its gate, d1, near
* 0.65-0.76 V and its own Vdsat near 0.08 V, which leaves the PMOS cascode
* above it and the mirror itself room at 1.62 V;
* with W/L = 2.5 (20/8) d1 sat near 0.85-0.9 V and the mirror itself kept
* only 2-36 mV over Vdsat at ff, 85 C, 1.62 V (review L10).
XM10 n1 d1 s10 VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=2.8 ad=16.24 as=16.24 pd=112.58 ps=112.58
XM11 n2 d1 s11 VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=2.8 ad=16.24 as=16.24 pd=112.58 ps=112.58
XR10 s10 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=88
XR11 s11 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=88

* ---- second stage ---------------------------------------------------------
* Common source, 60 uA: gm about 0.8 mS puts its pole (2 pF load) above 2x GBW.
XM12 OUT x VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
* Load: 12 copies of the VBPL diode, 60 uA (one draw: a sum of 12 units).
XM13 OUT vblf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 mult=12 m=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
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
