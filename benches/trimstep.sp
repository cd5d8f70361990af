* trimstep: the trim step of the level shifter and its flatness with
* temperature (design review R7). bias + level_shifter, inputs shorted at
* 0 V, SHORT low. At -40, 27 and 85 C (ngspice option temp, same corner
* otherwise) the differential output LSP - LSN is taken at codes 0, 1, 127,
* 128, 129, 254, 255: the step at code 0 is V(1) - V(0), at 128
* (V(129) - V(127)) / 2, at 255 V(255) - V(254), and the end-point step
* (V(255) - V(0)) / 255. Prints:
*   trimstep_uv        end-point step at 27 C, uV (design: 50 uV)
*   trimstep_mid_uv    step at code 128 at 27 C
*   trimstep_drift_pct worst (max - min) over the three temperatures of
*                      each of the four steps, in % of its 27 C value
*                      (limit: flat within 1 %)
VDD vdd 0 {vdd}
VRP vrp_s 0 1.1
RRP vrp_s vrefp 100
VRN vrn_s 0 0.7
RRN vrn_s vrefn 100
* inputs shorted at 0 V through 50 ohm each
VIN in_s 0 0
RINP in_s inp 50
RINN in_s inn 50
* TRIM pins from CMOS-level sources through 1 k; SHORT low
VT7 t7_s 0 0
VT6 t6_s 0 0
VT5 t5_s 0 0
VT4 t4_s 0 0
VT3 t3_s 0 0
VT2 t2_s 0 0
VT1 t1_s 0 0
VT0 t0_s 0 0
RT7 t7_s t7 1k
RT6 t6_s t6 1k
RT5 t5_s t5 1k
RT4 t4_s t4 1k
RT3 t3_s t3 1k
RT2 t2_s t2 1k
RT1 t1_s t1 1k
RT0 t0_s t0 1k
VSH sh_s 0 0
RSH sh_s short 1k
XB vrefp vrefn ib_ls iu_ref ib_a1 ib_a2 ib_a3 ib_ota1 ib_ota2 vdd 0 bias
XLS inp inn short t7 t6 t5 t4 t3 t2 t1 t0 lsp lsn ib_ls iu_ref vdd 0 level_shifter
* loads: the op-amps' IB diode (MB1 of opamp2s, w = 40, l = 1) and NMOS
* diodes standing for the OTAs' bias inputs (w = 10, l = 1)
XL1 ib_a1 ib_a1 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XL2 ib_a2 ib_a2 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XL3 ib_a3 ib_a3 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XL4 ib_ota1 ib_ota1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XL5 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* tighter tolerances than the default, as in the offset bench: the figure is
* a share of a 50 uV step, and at the default reltol = 1e-3 the 85 C
* operating points carried 0.2-0.3 uV of solver error, up to 0.34 points of
* the drift (Design failures, bias and level_shifter)
.option reltol=1e-5 vntol=1e-8
.control
* the supply of this run, for CMOS-high code levels
let vh = @VDD[dc]
let s0 = vector(3)
let s128 = vector(3)
let s255 = vector(3)
let sep = vector(3)
let vc = vector(7)
let it = 0
foreach tc -40 27 85
  option temp = $tc
  let k = 0
  foreach code 0 1 127 128 129 254 255
    let c = $code
    let b7 = floor(c/128)
    let c = c - 128*b7
    let b6 = floor(c/64)
    let c = c - 64*b6
    let b5 = floor(c/32)
    let c = c - 32*b5
    let b4 = floor(c/16)
    let c = c - 16*b4
    let b3 = floor(c/8)
    let c = c - 8*b3
    let b2 = floor(c/4)
    let c = c - 4*b2
    let b1 = floor(c/2)
    let b0 = c - 2*b1
    let u7 = b7*vh
    let u6 = b6*vh
    let u5 = b5*vh
    let u4 = b4*vh
    let u3 = b3*vh
    let u2 = b2*vh
    let u1 = b1*vh
    let u0 = b0*vh
    alter VT7 dc = $&u7
    alter VT6 dc = $&u6
    alter VT5 dc = $&u5
    alter VT4 dc = $&u4
    alter VT3 dc = $&u3
    alter VT2 dc = $&u2
    alter VT1 dc = $&u1
    alter VT0 dc = $&u0
    op
    let vc[k] = v(lsp) - v(lsn)
    let k = k + 1
  end
  if k < 7
    echo "note: only some codes ran at $tc C"
  end
  let s0[it] = vc[1] - vc[0]
  let s128[it] = (vc[4] - vc[2]) / 2
  let s255[it] = vc[6] - vc[5]
  let sep[it] = (vc[6] - vc[0]) / 255
  let q0 = s0[it]*1e6
  let q1 = s128[it]*1e6
  let q2 = s255[it]*1e6
  let q3 = sep[it]*1e6
  let iref = i(VRN)
  let vrr = v(xb.fb) - v(vrefn)
  let kiu = 200 * sep[it] * 40 / vrr
  echo "note: $tc C: I_REF $&iref A, V(R_REF) $&vrr V, 200 I_U / I_REF from the step $&kiu"
  echo "note: $tc C: step uV at 0: $&q0 at 128: $&q1 at 255: $&q2 end-point: $&q3"
  let it = it + 1
end
let trimstep_uv = sep[1] * 1e6
let trimstep_mid_uv = s128[1] * 1e6
let d0 = (vecmax(s0) - vecmin(s0)) / s0[1]
let d1 = (vecmax(s128) - vecmin(s128)) / s128[1]
let d2 = (vecmax(s255) - vecmin(s255)) / s255[1]
let d3 = (vecmax(sep) - vecmin(sep)) / sep[1]
let trimstep_drift_pct = 100 * d0
if d1 > d0
  let trimstep_drift_pct = 100 * d1
end
if d2 > trimstep_drift_pct/100
  let trimstep_drift_pct = 100 * d2
end
if d3 > trimstep_drift_pct/100
  let trimstep_drift_pct = 100 * d3
end
echo "note: drift % at 0: $&d0 at 128: $&d1 at 255: $&d2 end-point: $&d3 (fractions)"
echo "trimstep_uv = $&trimstep_uv"
echo "trimstep_mid_uv = $&trimstep_mid_uv"
echo "trimstep_drift_pct = $&trimstep_drift_pct"
.endc
.end
