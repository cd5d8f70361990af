* pgia: three-op-amp instrumentation amplifier, gain 1 / 8 / 64.
* Ports: LSP LSN OUT VCM S1 S8 S64 S1B S8B S64B IB_A1 IB_A2 IB_A3 VDD VSS
* A1, A2: non-inverting, around ONE res_high_po string from o1 to o2 with
* Kelvin taps; the gain switch sits in each op-amp's inverting input and
* carries no current, so its resistance sets no gain.
*   o1 -RA1- t8p -RB1- t64p -RM- t64n -RB2- t8n -RA2- o2
*   gain 1: inn1 = o1, inn2 = o2 (followers; the string hangs across them)
*   gain 8: inn1 = t8p, inn2 = t8n: 1 + 2(RA)/(2 RB + RM) = 8
*   gain 64: inn1 = t64p, inn2 = t64n: 1 + 2(RA + RB)/RM = 64
* String total 8 k (RA 3.5 k, RB 437.5 R, RM 125 R): in common mode A1/A2 are
* followers whose inverting input sees about 2 k (half the string) times the
* input pair's capacitance; 8 k keeps that pole well above crossover (R3).
* It draws at most 0.4 V / 8 k = 50 uA at full differential swing, the
* budget of the PGIA's resistors.
* A3: unity difference amplifier referenced to VCM, four matched 20 k
* resistors as separate instances: OUT = VCM + (o1 - o2) = VCM + G (LSP - LSN).
* res_high_po string: every segment w = 5.73 um (lowest head share, 59 ohm a
* head); lengths from R = 59 + 55.4 ohm/um * (l + 0.247 um).
* A3's resistors: w = 1.41 um, 20 k = 221 + 225.3 ohm/um * (l + 0.247 um).
* Switches: transmission gates, nfet_01v8 (low leakage onto the taps) with
* pfet_01v8_lvt (conducts at the 1.1 V top of the inverting inputs, where the
* NMOS is weak at 1.62 V). Junction areas: ad = as = 0.29 um * w.
.subckt pgia LSP LSN OUT VCM S1 S8 S64 S1B S8B S64B IB_A1 IB_A2 IB_A3 VDD VSS
XA1 LSP inn1 o1 IB_A1 VDD VSS opamp2s
XA2 LSN inn2 o2 IB_A2 VDD VSS opamp2s

* ---- string: one res_high_po string, symmetric about its middle -----------
XRA1 o1 t8p VSS sky130_fd_pr__res_high_po w=5.73 l=61.9
XRB1 t8p t64p VSS sky130_fd_pr__res_high_po w=5.73 l=6.59
XRM t64p t64n VSS sky130_fd_pr__res_high_po w=5.73 l=0.95
XRB2 t64n t8n VSS sky130_fd_pr__res_high_po w=5.73 l=6.59
XRA2 t8n o2 VSS sky130_fd_pr__res_high_po w=5.73 l=61.9

* ---- gain switches in the inverting inputs (Kelvin taps, no current) -----
* n w=4 l=0.15 and p w=8 l=0.35: about 1 k on at 1.62 V, small against the
* 2 k tap resistance, and 10 fF-class junctions on the op-amp's input.
XS1N1 o1 S1 inn1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1P1 o1 S1B inn1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS8N1 t8p S8 inn1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS8P1 t8p S8B inn1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS64N1 t64p S64 inn1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS64P1 t64p S64B inn1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1N2 o2 S1 inn2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1P2 o2 S1B inn2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS8N2 t8n S8 inn2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS8P2 t8n S8B inn2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS64N2 t64n S64 inn2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS64P2 t64n S64B inn2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- common-mode lead (R3): 2 pF kit MIM from each output to its inverting
* input. In common mode the tap's 2 k source resistance and the op-amp's
* input capacitance made a pole near 25 MHz under the 10 MHz crossover (phase
* margin 27 deg, stability bench, tt); with Cf the inverting input follows
* the output capacitively above 1/(2 pi 2 k Cf) = 40 MHz.
XCF1A o1 inn1 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCF1B o1 inn1 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCF2A o2 inn2 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCF2B o2 inn2 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* ---- A3: unity difference amplifier to VCM ---------------------------------
* 20 k each: 5 uA at most from A1/A2 (0.5..1.1 V) to VCM, and 4 kT R noise
* under 1 uV rms at OUT in 2 kHz; four separate instances for matching.
XR3A o1 p3 VSS sky130_fd_pr__res_high_po w=1.41 l=87.5
XR3B p3 VCM VSS sky130_fd_pr__res_high_po w=1.41 l=87.5
XR3C o2 n3 VSS sky130_fd_pr__res_high_po w=1.41 l=87.5
XR3D n3 OUT VSS sky130_fd_pr__res_high_po w=1.41 l=87.5
* 2 pF across the feedback resistor (and its twin to VCM, for balance): the
* 10 k at n3 and the input capacitance made a pole near 6 MHz (phase margin
* 18 deg, stability bench, tt); the lead holds the feedback factor above 0.4.
XCF3 n3 OUT sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCF4 p3 VCM sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XA3 p3 n3 OUT IB_A3 VDD VSS opamp2s
.ends pgia
