* Front-end fixture, included by the offset, noise, trim_op and power-free
* front-end benches: bias, level shifter and PGIA wired as in heitrim, with
* the bench's sources. The including deck sets these parameters first:
*   vin_p, vin_n   INP and INN (V), each through 100 ohm (INP carries the
*                  AC input of the noise bench)
*   short          1 = SHORT high (gates tied to INN), 0 = low
*   t7 .. t0       trim code bits (1 = high)
*   s1 s8 s64      one-hot gain select, as clkgen decodes G[1:0]
* Supplies and logic levels follow {vdd}; VREFP 1.1 V, VREFN 0.7 V, VCM
* 0.9 V through 100 ohm each. OUT carries the modulator's sampling load:
* integ1's 2 pF input capacitor through its switch (about 200 ohm).
.include ../design/pgia.spice

VDDA VDDA 0 {vdd}
VRP VRPS 0 1.1
RRP VRPS VREFP 100
VRN VRNS 0 0.7
RRN VRNS VREFN 100
VCMS VCMS0 0 0.9
RCM VCMS0 VCM 100
VINP INPS 0 {vin_p} AC 1
RINP INPS INP 100
VINN INNS 0 {vin_n}
RINN INNS INN 100
VSH SHORT 0 {short*vdd}
VT7 T7 0 {t7*vdd}
VT6 T6 0 {t6*vdd}
VT5 T5 0 {t5*vdd}
VT4 T4 0 {t4*vdd}
VT3 T3 0 {t3*vdd}
VT2 T2 0 {t2*vdd}
VT1 T1 0 {t1*vdd}
VT0 T0 0 {t0*vdd}
VS1 S1 0 {s1*vdd}
VS8 S8 0 {s8*vdd}
VS64 S64 0 {s64*vdd}
VS1B S1B 0 {(1-s1)*vdd}
VS8B S8B 0 {(1-s8)*vdd}
VS64B S64B 0 {(1-s64)*vdd}

XBIAS VREFP VREFN IB_LS IU_REF IB_A1 IB_A2 IB_A3 IB_OTA1 IB_OTA2 VDDA 0 bias
XLS INP INN SHORT T7 T6 T5 T4 T3 T2 T1 T0 LSP LSN IB_LS IU_REF VDDA 0 level_shifter
XPGIA LSP LSN OUT VCM S1 S8 S64 S1B S8B S64B IB_A1 IB_A2 IB_A3 VDDA 0 pgia
* the OTAs' bias inputs, loaded as in the channel: a diode-connected NMOS each
XMO1 IB_OTA1 IB_OTA1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2 IB_OTA2 IB_OTA2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* modulator sampling load and wire estimates (as in heitrim)
RSW OUT OUTS 200
* 2 pF at the kit's 2 fF/um2: 31.6 um square
XCS OUTS VCM sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
CW_OUT OUT 0 50f
CW_LSP LSP 0 20f
CW_LSN LSN 0 20f
