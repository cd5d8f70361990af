* headroom: the level shifter's window at the plan's crossings (design
* review R2, second review case 1). bias + level_shifter; INN at -50, 0,
* +50 mV and INP - INN at -200 and +200 mV (INP from -250 to +250 mV), each
* at codes 0 and 255. Prints, worst over those twelve points:
*   margin_cs_mv    min over both sides of |Vds| - |Vdsat| of the I_B device
*   vdeg_mv         least voltage across the I_B degeneration (side P)
*   margin_unit_mv  min |Vds| - |Vdsat| of the top device of the trim
*                   array's MSB stack (side P; the l = 20 device below it
*                   runs in triode, as the lower half of a self-cascode)
*   margin_sink_mv  min Vds - Vdsat of the top devices of bias's IU_REF and
*                   IB_LS sinks (self-cascoded stacks)
*   out_min_mv      lowest LSP or LSN
*   margin_floor_mv out_min - 450 mV (A1/A2's input floor, lvt pair)
*   out_max_mv      highest LSP or LSN
* The high end bites at ss, -40 C, 1.62 V; the low end at ff, 85 C (the
* supply does not move it): run at ss_cold and at ff_hot, and at ff_hot with
* --at vdd=1.62 for the plan's crossing.
VDD vdd 0 {vdd}
VRP vrp_s 0 1.1
RRP vrp_s vrefp 100
VRN vrn_s 0 0.7
RRN vrn_s vrefn 100
VINN inn_s 0 0
VINP inp_s 0 0
RINP inp_s inp 50
RINN inn_s inn 50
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
XL1 ib_a1 ib_a1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XL2 ib_a2 ib_a2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XL3 ib_a3 ib_a3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XL4 ib_ota1 ib_ota1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XL5 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
.control
let m_cs = 10
let v_deg = 10
let m_unit = 10
let m_sink = 10
let o_min = 10
let o_max = -10
let npts = 0
foreach code 0 255
  let tv = 0
  if $code = 255
    let tv = @VDD[dc]
  end
  alter VT7 dc = $&tv
  alter VT6 dc = $&tv
  alter VT5 dc = $&tv
  alter VT4 dc = $&tv
  alter VT3 dc = $&tv
  alter VT2 dc = $&tv
  alter VT1 dc = $&tv
  alter VT0 dc = $&tv
  foreach vinn -0.05 0 0.05
    foreach vdif -0.2 0.2
      let vp = $vinn + $vdif
      alter VINN dc = $vinn
      alter VINP dc = $&vp
      op
      let npts = npts + 1
      let a = abs(@m.xls.xcsp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xls.xcsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let b = abs(@m.xls.xcsn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xls.xcsn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let c = abs(@m.xls.xucp7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xls.xucp7.msky130_fd_pr__pfet_01v8[vdsat])
      let d1 = abs(@m.xb.xmniub.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xb.xmniub.msky130_fd_pr__nfet_01v8[vdsat])
      let d2 = abs(@m.xb.xmnlsb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xb.xmnlsb.msky130_fd_pr__nfet_01v8[vdsat])
      let e = v(vdd) - v(xls.ep)
      let ol = min(v(lsp), v(lsn))
      let oh = max(v(lsp), v(lsn))
      echo "note: code $code inn $vinn dif $vdif: cs $&a $&b unit $&c sink $&d1 $&d2 deg $&e out $&ol $&oh"
      if a < m_cs
        let m_cs = a
      end
      if b < m_cs
        let m_cs = b
      end
      if c < m_unit
        let m_unit = c
      end
      if d1 < m_sink
        let m_sink = d1
      end
      if d2 < m_sink
        let m_sink = d2
      end
      if e < v_deg
        let v_deg = e
      end
      if ol < o_min
        let o_min = ol
      end
      if oh > o_max
        let o_max = oh
      end
    end
  end
end
if npts < 12
  echo "note: only $&npts of 12 operating points ran"
  let m_cs = -1
end
let margin_cs_mv = m_cs * 1000
let vdeg_mv = v_deg * 1000
let margin_unit_mv = m_unit * 1000
let margin_sink_mv = m_sink * 1000
let out_min_mv = o_min * 1000
let margin_floor_mv = (o_min - 0.45) * 1000
let out_max_mv = o_max * 1000
echo "margin_cs_mv = $&margin_cs_mv"
echo "vdeg_mv = $&vdeg_mv"
echo "margin_unit_mv = $&margin_unit_mv"
echo "margin_sink_mv = $&margin_sink_mv"
echo "out_min_mv = $&out_min_mv"
echo "margin_floor_mv = $&margin_floor_mv"
echo "out_max_mv = $&out_max_mv"
.endc
.end
