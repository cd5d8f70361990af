* dc bench body: the whole channel, gain 1, from RSTN release. benches/dc.py
* writes the title, signoff's header and netlist and a line `.param vin=...`
* before this body and its .control (options, saved nodes, tran) after it,
* one deck for each input; benches/dc_rec.py reruns the same body with a
* 20 ps step for a short record.
*
* Sources, each through a real source impedance with real edges:
*   supplies {vdd} (ideal: the bench's regulated rails), through 1 ohm
*   INP = vin through 100 ohm (shunt Kelvin lead and filter), INN = 0 V
*     through 100 ohm
*   VREFP 1.1 V, VREFN 0.7 V, VCM 0.9 V: each through 100 ohm with 100 pF
*     of decoupling at the pin (the bench's reference buffer)
*   CLK 512 kHz, 2 ns edges, through 50 ohm; RSTN low until 2.25 periods,
*     then high (a mid-phase release); G = 00 (gain 1); TRIM = 128; SHORT = 0
.include $ROOT/design/pgia.spice
* the top: the netlist of its xschem schematic, design/heitrim.sch (make netlist)
.include $ROOT/build/xschem/heitrim.spice

VDDA VDDAS 0 {vdd}
RDDA VDDAS VDDA 1
VDDD VDDDS 0 {vdd}
RDDD VDDDS VDDD 1
VINP INPS 0 {vin}
RINP INPS INP 100
VINN INNS 0 0
RINN INNS INN 100
VRP VRPS 0 1.1
RRP VRPS VREFP 100
CRP VREFP 0 100p
VRN VRNS 0 0.7
RRN VRNS VREFN 100
CRN VREFN 0 100p
VCMS VCMSS 0 0.9
RCM VCMSS VCM 100
CCM VCM 0 100p
VCK CKS 0 PULSE(0 {vdd} 100n 2n 2n 974.5625n 1953.125n)
RCK CKS CLK 50
* Breakpoints 0.2 and 0.3 ns into each of CLK's edges, from two sources of
* no amplitude: ngspice's PULSE source at some edges (rising edges 4, 12
* and 16 of the 228, from its period arithmetic) sets no breakpoint at the
* end of its ramp, so the first step after the ramp's start was 0.1 of the
* step before it, up to 2 ns, across the ramp; those edges overturned the
* comparator's held Q in the CI run of 3099a6d (Design failures, the
* modulator's decisions). With these, that first step is 0.1 of 0.2 ns;
* the dc bench counts every edge whose first step is still longer than
* 0.2 ns (clk_edges_unguarded). VBK2 covers an edge at which VBK1 misses too.
VBK1 BK1 0 PULSE(0 0 100.2n 1.8n 1.8n 974.7625n 1953.125n)
RBK1 BK1 0 1G
VBK2 BK2 0 PULSE(0 0 100.3n 1.7n 1.7n 974.8625n 1953.125n)
RBK2 BK2 0 1G
* release at 101 ns + 2.25 periods = 4495.3 ns
VRS RSTS 0 PWL(0 0 4494.3n 0 4496.3n {vdd})
RRS RSTS RSTN 50
VLO LO 0 0
VHI HI 0 {vdd}
XDUT VDDA 0 VDDD 0 INP INN VREFP VREFN VCM CLK RSTN LO LO
+ HI LO LO LO LO LO LO LO LO BS D1 D0 heitrim
* output loads: a logic input each (10 fF)
CBS BS 0 10f
CD1 D1 0 10f
CD0 D0 0 10f
