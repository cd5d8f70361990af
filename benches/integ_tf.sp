* integ_tf: integ1's transfer per half period, branch by branch
* integ1 with the project's clkgen and integ2 as its load (as in settle.sp),
* in three segments, each started from reset (RST high for one or more
* periods). After each release branch B transfers first (P1), then A (P2).
* The first transfer after a release is a pre-step, not measured: it sets X
* so that the measured steps stay within the +-0.25 V output swing, and it
* keeps the release's own transient out of the figures (measuring it made
* branch B look 1.5 % low at ss_cold).
*   S1: VIP = VCM; pre-step Y = 0, then A and B with Y = 1 (DAC alone)
*   S2: VIP = VCM + 0.2 V, Y = 1; pre-step, then A, B, A (input plus DAC)
*   S3: VIP = VCM; pre-step Y = 1, then A and B with Y = 0 (DAC alone)
* X = OUTP - OUTN is read 1 ns before each CLK edge (the phase is still on
* and settled; it ends a few ns after the edge). h counts CLK edges (half
* periods) from t0; rising edges are even h. Per branch:
*   dac_y1 = -dX(S1)/(VREFP - VREFN),  dac_y0 = dX(S3)/(VREFP - VREFN)
*   a1 = (dX(S2) - dX(S1)) / 0.2 V   (0.2 V = VIP - VIN, VIN = VCM)
*   dx0_mv = (dX(S1) + dX(S3))/2: the step with no input and no net DAC
*   (offset and charge injection), in mV
* VREFP - VREFN is read at the pins, behind the bench's 100 ohm.
* Nominal: a1 = Cs/Ci = 0.25, DAC step Cdac/Ci = 0.25 (design values).
* Printed: a1_a, a1_b, a1_diff_ppm (A - B, ppm of the mean), dac_a, dac_b
* (mean of Y = 1 and Y = 0), dac_diff_ppm (A - B), dac_y_diff_ppm (Y = 1
* minus Y = 0, both branches), dx0_mv_a, dx0_mv_b, out_cm_err_mv (worst
* |output common mode - VCM| at the samples of S2).

.param per=1953.125n
.param t0=10n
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

VCLK CLKS 0 PULSE(0 {vdd} {t0} 0.5n 0.5n {per/2-0.5n} {per})
RCLK CLKS CLK 50
* reset (h = CLK edge count): RSTN low until h4, h7..h10, h14..h16
* (+5 ns: after the old phase has fallen, before the new one rises);
* clkgen makes RST/RSTB from it
.param th=976.5625n
VRSTN RSTNS 0 PWL(0 0 {t0+4*th+5n} 0 {t0+4*th+6n} {vdd} {t0+7*th+5n} {vdd} {t0+7*th+6n} 0
+ {t0+10*th+5n} 0 {t0+10*th+6n} {vdd} {t0+14*th+5n} {vdd} {t0+14*th+6n} 0
+ {t0+16*th+5n} 0 {t0+16*th+6n} {vdd})
RRSTN RSTNS RSTN 50
* bit: 0 until h5 + 10 ns, 1 until h17 + 10 ns, then 0 (changes inside the
* comparator's window after an edge)
VQ QS 0 PWL(0 0 {t0+5*th+10n} 0 {t0+5*th+11n} {vdd} {t0+17*th+10n} {vdd} {t0+17*th+11n} 0)
RQ QS Q 1k
* input: VCM, VCM + 0.2 V from h7 + 100 ns (in the reset before S2), VCM
* again from h14 + 100 ns; 5 ns edges, PGIA's 100 ohm
VVIP VIPS 0 PWL(0 0.9 {t0+7*th+100n} 0.9 {t0+7*th+105n} 1.1 {t0+14*th+100n} 1.1 {t0+14*th+105n} 0.9)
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
tran 0.1n 18.6u 0 1n
let x = v(outp1) - v(outn1)
let cm = (v(outp1) + v(outn1))/2 - 0.9
let vr = v(vrefp) - v(vrefn)
let tp = 1953.125e-9
let t0 = 10e-9
foreach h 5 6 7 11 12 13 14 17 18 19
  let tsm = t0 + $h*tp/2 - 1e-9
  meas tran m$h find x at=$&tsm
  meas tran cm$h find cm at=$&tsm
end
let ta = t0 + 5*tp/2
let tb = t0 + 19*tp/2
meas tran vref avg vr from=$&ta to=$&tb
let d1a = m6 - m5
let d1b = m7 - m6
let d2a = ((m12 - m11) + (m14 - m13))/2
let d2b = m13 - m12
let d3a = m18 - m17
let d3b = m19 - m18
echo "note: steps B/A: S1 $&d1b $&d1a, S2 $&d2b $&d2a, S3 $&d3b $&d3a V; vref $&vref V"
let a1_a = (d2a - d1a)/0.2
let a1_b = (d2b - d1b)/0.2
let a1_diff_ppm = (a1_a - a1_b)/((a1_a + a1_b)/2)*1e6
let dac_a = (d3a - d1a)/(2*vref)
let dac_b = (d3b - d1b)/(2*vref)
let dac_diff_ppm = (dac_a - dac_b)/((dac_a + dac_b)/2)*1e6
let dac_y_diff_ppm = ((-d1a - d1b) - (d3a + d3b))/((d3a + d3b - d1a - d1b)/2)*1e6
let dx0_mv_a = (d1a + d3a)/2*1e3
let dx0_mv_b = (d1b + d3b)/2*1e3
let cmw = 0
foreach h 11 12 13 14
  if abs(cm$h) > cmw
    let cmw = abs(cm$h)
  end
end
let out_cm_err_mv = cmw*1e3
echo "a1_a = $&a1_a"
echo "a1_b = $&a1_b"
echo "a1_diff_ppm = $&a1_diff_ppm"
echo "dac_a = $&dac_a"
echo "dac_b = $&dac_b"
echo "dac_diff_ppm = $&dac_diff_ppm"
echo "dac_y_diff_ppm = $&dac_y_diff_ppm"
echo "dx0_mv_a = $&dx0_mv_a"
echo "dx0_mv_b = $&dx0_mv_b"
echo "out_cm_err_mv = $&out_cm_err_mv"
.endc
.end
