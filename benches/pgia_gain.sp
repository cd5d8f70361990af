* pgia_gain: pgia's gain at 1, 8 and 64 and its drift over -40..85 C (the
* shared design review, L3). pgia with its IB_A1..IB_A3 pins fed by the bias
* block (review L9), the bias loaded as in the channel (the level shifter on
* IB_LS and IU_REF, the OTAs' NMOS diodes on IB_OTA1/2). LSP/LSN through
* 2 k each (about the level shifter's output resistance), at the common
* mode that the level shifter in this deck gives with its inputs at 0 V
* (taken at each temperature: 0.6 to 0.93 V over the corners), with a
* differential AC of 1 (+0.5 on LSP, -0.5 on LSN); the gain
* is |OUT - VCM| at 1 Hz (the modulator samples OUT against VCM; VCM comes
* through the bench's 100 ohm, which A3's resistors load). OUT carries the
* modulator's sampling load (2 pF kit MIM behind 200 ohm, to VCM).
* At -40, 27 and 85 C (ngspice option temp, the corner's process and supply
* otherwise) it prints
*   gain1, gain8, gain64          the gains at 27 C
*   gain1_drift_pct ...           (max - min) over the three temperatures,
*                                 in % of the 27 C gain, for each gain
*   gain_drift_pct                the worst of the three (row gain_drift)
*   vos_out1_mv .. vos_out64_mv   OUT - VCM at zero input, 27 C (no
*                                 mismatch: the systematic offset)
*   vos_in64_uv                   the gain-64 one referred to the input
* Each point is echoed on a note line.
.include ../design/pgia.spice
* LSP, LSN start at 0.7 V; the loop below sets them to the level shifter's output
.param vcm_ls = 0.7
VDD vdd 0 {vdd}
VSS vss 0 0
VRP vrp_s 0 1.1
RRP vrp_s vrefp 100
VRN vrn_s 0 0.7
RRN vrn_s vrefn 100
VLP lsp_s 0 dc {vcm_ls} ac 0.5
VLN lsn_s 0 dc {vcm_ls} ac -0.5
RLP lsp_s lsp 2k
RLN lsn_s lsn 2k
VCMS vcm_s 0 dc 0.9
RCM vcm_s vcm 100
* gain selects from bench sources at VDD levels, through 1 k
VS1 s1_s 0 dc 0
VS8 s8_s 0 dc 0
VS64 s64_s 0 dc 0
VS1B s1b_s 0 dc 0
VS8B s8b_s 0 dc 0
VS64B s64b_s 0 dc 0
RS1 s1_s s1 1k
RS8 s8_s s8 1k
RS64 s64_s s64 1k
RS1B s1b_s s1b 1k
RS8B s8b_s s8b 1k
RS64B s64b_s s64b 1k
* the bias block, loaded as in the channel: the level shifter (inputs at
* 0 V through 50 ohm, code 128, SHORT low) on IB_LS and IU_REF, the OTAs'
* NMOS diodes on IB_OTA1/2
XB vrefp vrefn ib_ls iu_ref ib1 ib2 ib3 ib_ota1 ib_ota2 vdd vss bias
VIN in_s 0 0
RINP in_s inp 50
RINN in_s inn 50
RT7 vdd t7 1k
RT6 vss t6 1k
RT5 vss t5 1k
RT4 vss t4 1k
RT3 vss t3 1k
RT2 vss t2 1k
RT1 vss t1 1k
RT0 vss t0 1k
RSH vss short 1k
XLS inp inn short t7 t6 t5 t4 t3 t2 t1 t0 lsx lsy ib_ls iu_ref vdd vss level_shifter
XMO1 ib_ota1 ib_ota1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2 ib_ota2 ib_ota2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDUT lsp lsn out vcm s1 s8 s64 s1b s8b s64b ib1 ib2 ib3 vdd vss pgia
RL out ol 200
XCL ol vcm sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.control
set wr_singlescale
let vd = @vdd[dc]
set vdv = "$&vd"
let g1 = vector(3)
let g8 = vector(3)
let g64 = vector(3)
let it = 0
let nok = 0
* every scalar the loop sets is made here, before the first analysis, so
* that it lives in the constant plot and outlasts each analysis's plot
let vos = 0
let gv = 0
let vls = 0
let vos_out1_mv = 0
let vos_out8_mv = 0
let vos_out64_mv = 0
foreach tc -40 27 85
  option temp = $tc
  * the common mode of the level shifter's outputs at this temperature
  op
  let vls = v(lsx)
  alter vlp dc = $&vls
  alter vln dc = $&vls
  foreach g 1 8 64
    alter vs1 dc = 0
    alter vs8 dc = 0
    alter vs64 dc = 0
    alter vs1b dc = $vdv
    alter vs8b dc = $vdv
    alter vs64b dc = $vdv
    if $g = 1
      alter vs1 dc = $vdv
      alter vs1b dc = 0
    end
    if $g = 8
      alter vs8 dc = $vdv
      alter vs8b dc = 0
    end
    if $g = 64
      alter vs64 dc = $vdv
      alter vs64b dc = 0
    end
    op
    let vos = (v(out) - v(vcm))*1e3
    if $tc = 27
      if $g = 1
        let vos_out1_mv = vos
      end
      if $g = 8
        let vos_out8_mv = vos
      end
      if $g = 64
        let vos_out64_mv = vos
      end
    end
    ac dec 5 1 10
    let gv = mag(v(out)[0] - v(vcm)[0])
    echo "note: $tc C, gain $g: LSP, LSN at $&vls V; |OUT - VCM| at 1 Hz = $&gv, OUT - VCM at zero input $&vos mV"
    if $g = 1
      let g1[it] = gv
    end
    if $g = 8
      let g8[it] = gv
    end
    if $g = 64
      let g64[it] = gv
    end
    let nok = nok + 1
  end
  let it = it + 1
end
if nok < 9
  echo "note: only $&nok of 9 points ran"
  quit 1
end
let gain1 = g1[1]
let gain8 = g8[1]
let gain64 = g64[1]
let gain1_drift_pct = 100*(vecmax(g1) - vecmin(g1))/g1[1]
let gain8_drift_pct = 100*(vecmax(g8) - vecmin(g8))/g8[1]
let gain64_drift_pct = 100*(vecmax(g64) - vecmin(g64))/g64[1]
let gain_drift_pct = max(gain1_drift_pct, max(gain8_drift_pct, gain64_drift_pct))
let vos_in64_uv = vos_out64_mv/64*1e3
echo "gain1 = $&gain1"
echo "gain8 = $&gain8"
echo "gain64 = $&gain64"
echo "gain1_drift_pct = $&gain1_drift_pct"
echo "gain8_drift_pct = $&gain8_drift_pct"
echo "gain64_drift_pct = $&gain64_drift_pct"
echo "gain_drift_pct = $&gain_drift_pct"
echo "vos_out1_mv = $&vos_out1_mv"
echo "vos_out8_mv = $&vos_out8_mv"
echo "vos_out64_mv = $&vos_out64_mv"
echo "vos_in64_uv = $&vos_in64_uv"
.endc
.end
