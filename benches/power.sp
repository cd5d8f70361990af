power: the whole channel at gain 64, modulator running
* The specification's power row: power from every supply and reference pin
* that the bench drives (VDDA, VDDD, VREFP, VREFN, VCM), averaged over 20
* whole clock periods of a running transient (15.625 us to 54.6875 us after
* the start, 8 to 28 periods; RSTN released at 4.5 us), gain 64 (G = 10),
* inputs at 0 V, code 128. Whole periods, so that each phase counts as often
* as the others.
* Each pin's power is what its bench source delivers, V * I, averaged; a pin
* that sinks current (VREFN takes I_REF through R_REF) counts negative, so
* p_mw is the net power that the macro takes from the bench.
* Prints: p_mw (the row's figure), p_vdda_mw, p_vddd_mw, p_ref_mw.
.include ../design/pgia.spice
* the top: the netlist of its xschem schematic, design/heitrim.sch (make netlist)
.include ../build/xschem/heitrim.spice

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}
VINP INPS 0 0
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
* breakpoints 0.2 and 0.3 ns into each of CLK's edges, as in the dc bench's
* body (its comment says why)
VBK1 BK1 0 PULSE(0 0 100.2n 1.8n 1.8n 974.7625n 1953.125n)
RBK1 BK1 0 1G
VBK2 BK2 0 PULSE(0 0 100.3n 1.7n 1.7n 974.8625n 1953.125n)
RBK2 BK2 0 1G
VRS RSTS 0 PWL(0 0 4494.3n 0 4496.3n {vdd})
RRS RSTS RSTN 50
VLO LO 0 0
VHI HI 0 {vdd}
XDUT VDDA 0 VDDD 0 INP INN VREFP VREFN VCM CLK RSTN HI LO
+ HI LO LO LO LO LO LO LO LO BS D1 D0 heitrim
CBS BS 0 10f
CD1 D1 0 10f
CD0 D0 0 10f

.control
save vdda#branch vddd#branch vrp#branch vrn#branch vcms#branch vdda vddd vrps vrns vcmss
* KLU, as in the dc bench (transient only); the default charge tolerance
option klu
tran 20n 54.6875u
let pa = -v(vdda)*vdda#branch
let pd = -v(vddd)*vddd#branch
let pr = -v(vrps)*vrp#branch - v(vrns)*vrn#branch - v(vcmss)*vcms#branch
meas tran pa_avg AVG pa FROM=15.625u TO=54.6875u
meas tran pd_avg AVG pd FROM=15.625u TO=54.6875u
meas tran pr_avg AVG pr FROM=15.625u TO=54.6875u
let p_vdda_mw = pa_avg*1e3
let p_vddd_mw = pd_avg*1e3
let p_ref_mw = pr_avg*1e3
let p_mw = p_vdda_mw + p_vddd_mw + p_ref_mw
echo "p_vdda_mw = $&p_vdda_mw"
echo "p_vddd_mw = $&p_vddd_mw"
echo "p_ref_mw = $&p_ref_mw"
echo "p_mw = $&p_mw"
.endc
.end
