* startup: bias + level_shifter under supply ramps (row startup).
* Four transients, uic with every node at 0 V:
*   case 1: supply ramp 10 us, the reference rising with the supply
*   case 2: supply ramp 1 ms, the reference rising with the supply
*   case 3: supply ramp 10 us, the reference 100 us late (starts 100 us
*           after the supply's ramp ends, rises in 10 us)
*   case 4: supply ramp 1 ms, the reference 100 us late
* Loads: IB_A1..IB_OTA2 into kit NMOS diodes, as the op-amps' and OTAs'
* bias inputs (opamp2s: nfet w = 10, l = 1). CLK and clocked blocks are
* not here; TRIM at code 128, SHORT low, inputs at 0 V.
* Currents watched: the beta multiplier's (MN1), I_REF (the VREFN pin), its
* five sourced copies (the loads), the level shifter's IB_LS diode and
* IU_REF diode, and both I_B (side P and N).
* t_start_us (one line a case) = the time after which every watched current
* stays within 2 % of its final value, counted from the end of the supply
* ramp. A current made from the reference can't exist before the reference
* does: in cases 3 and 4 the reference-derived currents are counted from
* the reference's arrival (the end of its 10 us ramp), the beta
* multiplier's always from the end of the supply ramp. The figure is the
* larger of the two.
.param tr = 10u
.param td = 0
.param trr = 10u
VDD vdd 0 pwl(0 0 {tr} {vdd})
VRP vrp_s 0 pwl(0 0 {td+1n} 0 {td+trr} 1.1)
RRP vrp_s vrefp 100
VRN vrn_s 0 pwl(0 0 {td+1n} 0 {td+trr} 0.7)
RRN vrn_s vrefn 100
VIN in_s 0 0
RINP in_s inp 50
RINN in_s inn 50
* TRIM = 128, SHORT low; T7 follows the supply through 1 k
RT7 vdd t7 1k
RT6 0 t6 1k
RT5 0 t5 1k
RT4 0 t4 1k
RT3 0 t3 1k
RT2 0 t2 1k
RT1 0 t1 1k
RT0 0 t0 1k
RSH 0 short 1k
XB vrefp vrefn ib_ls iu_ref ib_a1 ib_a2 ib_a3 ib_ota1 ib_ota2 vdd 0 bias
XLS inp inn short t7 t6 t5 t4 t3 t2 t1 t0 lsp lsn ib_ls iu_ref vdd 0 level_shifter
XL1 ib_a1 ib_a1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XL2 ib_a2 ib_a2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XL3 ib_a3 ib_a3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XL4 ib_ota1 ib_ota1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XL5 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
.control
foreach kase 1 2 3 4
  if $kase = 1
    let rt = 10e-6
    let late = 0
  end
  if $kase = 2
    let rt = 1e-3
    let late = 0
  end
  if $kase = 3
    let rt = 10e-6
    let late = 1
  end
  if $kase = 4
    let rt = 1e-3
    let late = 1
  end
  if late = 0
    let rd = 0
    let rr = rt
  else
    let rd = rt + 100e-6
    let rr = 10e-6
  end
  let tarr = rd + rr
  let tstop = tarr + 300e-6
  alterparam tr = $&rt
  alterparam td = $&rd
  alterparam trr = $&rr
  reset
  * reset clears the save list: name the watched currents again
  save i(VRN) @m.xb.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xl1.msky130_fd_pr__nfet_01v8[id] @m.xl2.msky130_fd_pr__nfet_01v8[id] @m.xl3.msky130_fd_pr__nfet_01v8[id] @m.xl4.msky130_fd_pr__nfet_01v8[id] @m.xl5.msky130_fd_pr__nfet_01v8[id] @m.xls.xcsd.msky130_fd_pr__pfet_01v8_lvt[id] @m.xls.xud.msky130_fd_pr__pfet_01v8[id] @m.xls.xcsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xls.xcsn.msky130_fd_pr__pfet_01v8_lvt[id]
  tran 0.1u $&tstop 0 0.5u uic
  * the beta multiplier's current, from the end of the supply ramp
  let x = @m.xb.xmn1.msky130_fd_pr__nfet_01v8[id]
  let xf = x[length(x)-1]
  let tb = (abs(x - xf) gt 0.02*abs(xf)) * time
  let t_bm = vecmax(tb) - rt
  * the reference-derived currents, from max(supply end, reference arrival)
  let t0 = rt
  if tarr > rt
    let t0 = tarr
  end
  let t_ref = 0
  let x = i(VRN)
  let xf = x[length(x)-1]
  let tb = (abs(x - xf) gt 0.02*abs(xf)) * time
  let tt = vecmax(tb)
  if tt > t_ref
    let t_ref = tt
  end
  let x = @m.xl1.msky130_fd_pr__nfet_01v8[id]
  let xf = x[length(x)-1]
  let tb = (abs(x - xf) gt 0.02*abs(xf)) * time
  let tt = vecmax(tb)
  if tt > t_ref
    let t_ref = tt
  end
  let x = @m.xl2.msky130_fd_pr__nfet_01v8[id]
  let xf = x[length(x)-1]
  let tb = (abs(x - xf) gt 0.02*abs(xf)) * time
  let tt = vecmax(tb)
  if tt > t_ref
    let t_ref = tt
  end
  let x = @m.xl3.msky130_fd_pr__nfet_01v8[id]
  let xf = x[length(x)-1]
  let tb = (abs(x - xf) gt 0.02*abs(xf)) * time
  let tt = vecmax(tb)
  if tt > t_ref
    let t_ref = tt
  end
  let x = @m.xl4.msky130_fd_pr__nfet_01v8[id]
  let xf = x[length(x)-1]
  let tb = (abs(x - xf) gt 0.02*abs(xf)) * time
  let tt = vecmax(tb)
  if tt > t_ref
    let t_ref = tt
  end
  let x = @m.xl5.msky130_fd_pr__nfet_01v8[id]
  let xf = x[length(x)-1]
  let tb = (abs(x - xf) gt 0.02*abs(xf)) * time
  let tt = vecmax(tb)
  if tt > t_ref
    let t_ref = tt
  end
  let x = @m.xls.xcsd.msky130_fd_pr__pfet_01v8_lvt[id]
  let xf = x[length(x)-1]
  let tb = (abs(x - xf) gt 0.02*abs(xf)) * time
  let tt = vecmax(tb)
  if tt > t_ref
    let t_ref = tt
  end
  let x = @m.xls.xud.msky130_fd_pr__pfet_01v8[id]
  let xf = x[length(x)-1]
  let tb = (abs(x - xf) gt 0.02*abs(xf)) * time
  let tt = vecmax(tb)
  if tt > t_ref
    let t_ref = tt
  end
  let x = @m.xls.xcsp.msky130_fd_pr__pfet_01v8_lvt[id]
  let xf = x[length(x)-1]
  let tb = (abs(x - xf) gt 0.02*abs(xf)) * time
  let tt = vecmax(tb)
  if tt > t_ref
    let t_ref = tt
  end
  let x = @m.xls.xcsn.msky130_fd_pr__pfet_01v8_lvt[id]
  let xf = x[length(x)-1]
  let tb = (abs(x - xf) gt 0.02*abs(xf)) * time
  let tt = vecmax(tb)
  if tt > t_ref
    let t_ref = tt
  end
  let t_ref = t_ref - t0
  let ts = t_bm
  if t_ref > ts
    let ts = t_ref
  end
  if ts < 0
    let ts = 0
  end
  let t_start_us = ts * 1e6
  let t_bm_us = t_bm * 1e6
  let t_ref_us = t_ref * 1e6
  let ibm_ua = @m.xb.xmn1.msky130_fd_pr__nfet_01v8[id][length(time)-1] * 1e6
  let iref_ua = i(VRN)[length(time)-1] * 1e6
  echo "note: case $kase (supply ramp $&rt s, reference late $&late): beta multiplier settles $&t_bm_us us after the supply ramp, I_REF and its copies $&t_ref_us us after the later of supply end and reference arrival; final I_bm $&ibm_ua uA, I_REF $&iref_ua uA"
  echo "t_start_us = $&t_start_us"
end
echo "note: in cases 3 and 4 reference-derived currents are counted from the reference's arrival, the beta multiplier's from the supply ramp's end"
.endc
.end
