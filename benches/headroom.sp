* headroom: the devices that run out of room at the crossings of the
* specification's ranges (the shared design review, R2 and L10, and the
* second review's case 1). The whole front end of the channel (bias, level
* shifter, pgia with its sampling load: benches/fe_fixture.inc) at gain 1,
* where A1/A2's outputs follow the level shifter's over its whole window and
* A3's output swings +-200 mV about VCM. Inputs: INN at -50, 0, +50 mV and
* INP - INN at -200, +200 mV (INP from -250 to +250 mV), codes 0 and 255,
* each at VDD = 1.62 V and at 1.98 V (the corner's process and temperature;
* the supply moves the op-amps' PMOS side). 24 operating points. Prints,
* each the least over them, in mV:
*   margin_cs_mv     |Vds| - |Vdsat| of the level shifter's I_B devices
*   vdeg_mv          voltage across side P's I_B degeneration
*   margin_unit_mv   |Vds| - |Vdsat| of the top device of the trim array's
*                    MSB stack (side P)
*   margin_sink_mv   Vds - Vdsat of the top devices of bias's IU_REF and
*                    IB_LS sinks
*   out_min_mv, out_max_mv  lowest and highest LSP or LSN
*   margin_floor_mv  out_min - 450 mV (A1/A2's input floor, lvt pair)
* and |Vds| - |Vdsat| in mV of the op-amps' devices (opamp2s):
*   hr_a12_tail_mv   A1/A2 tails (xm5)
*   hr_a12_casc_mv   A1/A2 PMOS cascodes (xm6, xm7)
*   hr_a12_load_mv   A1/A2 second-stage loads (xm13)
*   hr_a3_load_mv    A3's second-stage load (xm13)
*   hr_a3_tail_mv    A3's tail (xm5)
*   hr_op_rest_mv    every other device of the three signal paths (input
*                    pairs, folding sources, A3's cascodes, NMOS cascodes,
*                    bottom mirrors, second-stage drivers)
* Each point's margins are printed on a note line. A point that does not
* run leaves the count short, and the bench then fails (quit 1).
.param vin_p=0 vin_n=0 short=0
.param t7=0 t6=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
.param s1=1 s8=0 s64=0
.include fe_fixture.inc
.control
let m_cs = 10
let v_deg = 10
let m_unit = 10
let m_sink = 10
let o_min = 10
let o_max = -10
let h_a12_tail = 10
let h_a12_casc = 10
let h_a12_load = 10
let h_a3_load = 10
let h_a3_tail = 10
let h_op_rest = 10
let npts = 0
foreach vsup 1.62 1.98
  foreach code 0 1
    foreach vinn -0.05 0 0.05
      foreach vdif -0.2 0.2
        let vp = $vinn + $vdif
        alterparam vdd = $vsup
        alterparam t7 = $code
        alterparam t6 = $code
        alterparam t5 = $code
        alterparam t4 = $code
        alterparam t3 = $code
        alterparam t2 = $code
        alterparam t1 = $code
        alterparam t0 = $code
        alterparam vin_n = $vinn
        alterparam vin_p = $&vp
        reset
        op
        let npts = npts + 1
        let a = abs(@m.xls.xcsp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xls.xcsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
        let b = abs(@m.xls.xcsn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xls.xcsn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
        let c = abs(@m.xls.xucp7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xls.xucp7.msky130_fd_pr__pfet_01v8[vdsat])
        let d1 = abs(@m.xbias.xmniub.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmniub.msky130_fd_pr__nfet_01v8[vdsat])
        let d2 = abs(@m.xbias.xmnlsb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmnlsb.msky130_fd_pr__nfet_01v8[vdsat])
        let e = v(vdda) - v(xls.ep)
        let ol = min(v(lsp), v(lsn))
        let oh = max(v(lsp), v(lsn))
        let m_cs = min(m_cs, min(a, b))
        let m_unit = min(m_unit, c)
        let m_sink = min(m_sink, min(d1, d2))
        let v_deg = min(v_deg, e)
        let o_min = min(o_min, ol)
        let o_max = max(o_max, oh)
      let q = (abs(@m.xpgia.xa1.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpgia.xa1.xm5.msky130_fd_pr__nfet_01v8[vdsat]))
      if q < h_a12_tail
        let h_a12_tail = q
      end
      let q = (abs(@m.xpgia.xa2.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpgia.xa2.xm5.msky130_fd_pr__nfet_01v8[vdsat]))
      if q < h_a12_tail
        let h_a12_tail = q
      end
      let q = (abs(@m.xpgia.xa1.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpgia.xa1.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if q < h_a12_casc
        let h_a12_casc = q
      end
      let q = (abs(@m.xpgia.xa1.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpgia.xa1.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if q < h_a12_casc
        let h_a12_casc = q
      end
      let q = (abs(@m.xpgia.xa2.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpgia.xa2.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if q < h_a12_casc
        let h_a12_casc = q
      end
      let q = (abs(@m.xpgia.xa2.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpgia.xa2.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if q < h_a12_casc
        let h_a12_casc = q
      end
      let q = (abs(@m.xpgia.xa1.xm13.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpgia.xa1.xm13.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if q < h_a12_load
        let h_a12_load = q
      end
      let q = (abs(@m.xpgia.xa2.xm13.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpgia.xa2.xm13.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if q < h_a12_load
        let h_a12_load = q
      end
      let q = (abs(@m.xpgia.xa3.xm13.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpgia.xa3.xm13.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if q < h_a3_load
        let h_a3_load = q
      end
      let q = (abs(@m.xpgia.xa3.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpgia.xa3.xm5.msky130_fd_pr__nfet_01v8[vdsat]))
      if q < h_a3_tail
        let h_a3_tail = q
      end
      let q = (abs(@m.xpgia.xa1.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpgia.xa1.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa1.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpgia.xa1.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa1.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpgia.xa1.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa1.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpgia.xa1.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa1.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpgia.xa1.xm8.msky130_fd_pr__nfet_01v8[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa1.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpgia.xa1.xm9.msky130_fd_pr__nfet_01v8[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa1.xm10.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpgia.xa1.xm10.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa1.xm11.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpgia.xa1.xm11.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa1.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpgia.xa1.xm12.msky130_fd_pr__nfet_01v8[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpgia.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa2.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpgia.xa2.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa2.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpgia.xa2.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa2.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpgia.xa2.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa2.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpgia.xa2.xm8.msky130_fd_pr__nfet_01v8[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa2.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpgia.xa2.xm9.msky130_fd_pr__nfet_01v8[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa2.xm10.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpgia.xa2.xm10.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa2.xm11.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpgia.xa2.xm11.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa2.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpgia.xa2.xm12.msky130_fd_pr__nfet_01v8[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa3.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpgia.xa3.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa3.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpgia.xa3.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa3.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpgia.xa3.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa3.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpgia.xa3.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa3.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpgia.xa3.xm8.msky130_fd_pr__nfet_01v8[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa3.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpgia.xa3.xm9.msky130_fd_pr__nfet_01v8[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa3.xm10.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpgia.xa3.xm10.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa3.xm11.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xpgia.xa3.xm11.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa3.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpgia.xa3.xm12.msky130_fd_pr__nfet_01v8[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa3.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpgia.xa3.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
      let q = (abs(@m.xpgia.xa3.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpgia.xa3.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if q < h_op_rest
        let h_op_rest = q
      end
        let n1 = h_a12_tail*1000
        let n2 = h_a12_casc*1000
        let n3 = h_a12_load*1000
        let n4 = h_a3_load*1000
        let n5 = h_a3_tail*1000
        let n6 = h_op_rest*1000
        echo "note: vdd $vsup code $code inn $vinn dif $vdif: ls cs $&a $&b out $&ol $&oh out(pgia) $&v(out); running least (mV) a12 tail $&n1 casc $&n2 load $&n3 a3 load $&n4 tail $&n5 rest $&n6"
      end
    end
  end
end
if npts < 24
  echo "note: only $&npts of 24 operating points ran"
  quit 1
end
let margin_cs_mv = m_cs * 1000
let vdeg_mv = v_deg * 1000
let margin_unit_mv = m_unit * 1000
let margin_sink_mv = m_sink * 1000
let out_min_mv = o_min * 1000
let margin_floor_mv = (o_min - 0.45) * 1000
let out_max_mv = o_max * 1000
let hr_a12_tail_mv = h_a12_tail * 1000
let hr_a12_casc_mv = h_a12_casc * 1000
let hr_a12_load_mv = h_a12_load * 1000
let hr_a3_load_mv = h_a3_load * 1000
let hr_a3_tail_mv = h_a3_tail * 1000
let hr_op_rest_mv = h_op_rest * 1000
echo "margin_cs_mv = $&margin_cs_mv"
echo "vdeg_mv = $&vdeg_mv"
echo "margin_unit_mv = $&margin_unit_mv"
echo "margin_sink_mv = $&margin_sink_mv"
echo "out_min_mv = $&out_min_mv"
echo "margin_floor_mv = $&margin_floor_mv"
echo "out_max_mv = $&out_max_mv"
echo "hr_a12_tail_mv = $&hr_a12_tail_mv"
echo "hr_a12_casc_mv = $&hr_a12_casc_mv"
echo "hr_a12_load_mv = $&hr_a12_load_mv"
echo "hr_a3_load_mv = $&hr_a3_load_mv"
echo "hr_a3_tail_mv = $&hr_a3_tail_mv"
echo "hr_op_rest_mv = $&hr_op_rest_mv"
.endc
.end
