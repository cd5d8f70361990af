* model bench, block run "integ1": each branch's charge gains of integ1
* (its extracted netlist under signoff), with the project's clkgen and
* integ2 as its load (as in the settle and integ_tf benches), references
* and VCM through 100 ohm, the PGIA's output through 100 ohm, IB 10 uA.
* Body for benches/model_bench.py, which reads X = OUTP1 - OUTN1 from the record
* (wrdata integ1.txt: x, vrefp - vrefn) and computes the figures.
*
* h counts CLK edges from t0 (rising edges even: P1, branch B transfers;
* falling edges odd: P2, branch A). The bit Q is the bench's, changed 7 ns
* after an edge (inside the gap between the phases); Y(h) is the bit of the
* transfer that starts at edge h, and a transfer is "after a change" when
* Y(h) differs from Y(h-1). VIP = VCM but in S2.
*   reset  RSTN low until h6 + 5 ns
*   S1     h6 pre-step (B, Y 0), then Y = 1 1 0 0 1 1 0 at h7 .. h13: X
*          steps +-(Cdac/Ci)(VREFP - VREFN) around 0; A's transfers come
*          after a change, B's do not
*   reset  h14 + 5 ns .. h16 + 5 ns
*   S1'    h16 pre-step (B, Y 1), then Y = 1 0 0 1 1 0 0 at h17 .. h23, X
*          between -2 and 0 steps: B's transfers come after a change, A's
*          do not
*   reset  h24 + 5 ns .. h26 + 5 ns; VIP = VCM + 0.2 V from h25 + 100 ns
*   S2     h26 pre-step (B, Y 0), h27 (A, Y 1, after a change, not used),
*          then Y = 1 at h28 .. h31: X steps (Cs/Ci) 0.2 V - (Cdac/Ci)(VREFP
*          - VREFN), none after a change
* Each branch's charge gains come from its transfers with no change before
* them; the transfers after a change give the DAC's extra step then (the
* comparator's new bit reaches the DAC switches' drivers inside the gap).
.param per=1953.125n
.param th=976.5625n
.param t0=10n
.param dq=7n
VDDA VDDA 0 {vdd}
VDD2 VDD2 0 {vdd}
VDDD VDDD 0 {vdd}
VVCM VCMS 0 0.9
RVCM VCMS VCM 100
VVRP VRPS 0 1.1
RVRP VRPS VREFP 100
VVRN VRNS 0 0.7
RVRN VRNS VREFN 100
IB1 VDDA IB1 10u
IB2 VDD2 IB2 10u
VCLK CLKS 0 PULSE(0 {vdd} {t0} 0.5n 0.5n {th-0.5n} {per})
RCLK CLKS CLK 50
VRSTN RSTNS 0 PWL(0 0 {t0+6*th+5n} 0 {t0+6*th+6n} {vdd} {t0+14*th+5n} {vdd} {t0+14*th+6n} 0
+ {t0+16*th+5n} 0 {t0+16*th+6n} {vdd} {t0+24*th+5n} {vdd} {t0+24*th+6n} 0
+ {t0+26*th+5n} 0 {t0+26*th+6n} {vdd})
RRSTN RSTNS RSTN 50
VQ QS 0 PWL(0 0 {t0+7*th+dq} 0 {t0+7*th+dq+1n} {vdd} {t0+9*th+dq} {vdd} {t0+9*th+dq+1n} 0
+ {t0+11*th+dq} 0 {t0+11*th+dq+1n} {vdd} {t0+13*th+dq} {vdd} {t0+13*th+dq+1n} 0
+ {t0+16*th+dq} 0 {t0+16*th+dq+1n} {vdd} {t0+18*th+dq} {vdd} {t0+18*th+dq+1n} 0
+ {t0+20*th+dq} 0 {t0+20*th+dq+1n} {vdd} {t0+22*th+dq} {vdd} {t0+22*th+dq+1n} 0
+ {t0+27*th+dq} 0 {t0+27*th+dq+1n} {vdd})
RQ QS Q 1k
VVIP VIPS 0 PWL(0 0.9 {t0+25*th+100n} 0.9 {t0+25*th+105n} 1.1)
RVIP VIPS VIP 100

XCK CLK RSTN Q 0 0 P1 P1B P2 P2B P1E P1EB P2E P2EB DAP DAPB DAN DANB DBP DBPB
+ DBN DBNB LATCH RST RSTB BS D1 D0 S1 S8 S64 S1B S8B S64B VDDD 0 clkgen
XI1 VIP VCM OUTP1 OUTN1 VCM VREFP VREFN P1 P1B P2 P2B P1E P1EB P2E P2EB
+ DAP DAPB DAN DANB DBP DBPB DBN DBNB RST RSTB IB1 VDDA 0 integ1
XI2 OUTP1 OUTN1 OUTP2 OUTN2 VCM VREFP VREFN P1 P1B P2 P2B P1E P1EB P2E P2EB
+ DAP DAPB DAN DANB DBP DBPB DBN DBNB RST RSTB IB2 VDD2 0 integ2

.options reltol=1e-4 abstol=1e-12 vntol=1e-6 method=gear
.control
save v(outp1) v(outn1) v(vrefp) v(vrefn)
tran 0.1n 31.3u 0 1n
let x = v(outp1) - v(outn1)
let vr = v(vrefp) - v(vrefn)
wrdata integ1.txt x vr
echo "note: integ1 record written"
.endc
.end
