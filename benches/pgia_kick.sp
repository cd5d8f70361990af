* pgia_kick: OUT's settling under the modulator's sampling kick (the shared
* design review, L4: a band limit at OUT must leave integ1's sampling
* settled). The front end (bias, level shifter, pgia) at gain 1 with
* INP = +200 mV, INN = 0 V (OUT about 200 mV above VCM, full scale), OUT
* loaded by two sampling capacitors as integ1's branches A and B load it:
* 2 pF kit MIM each, its input plate on OUT through a transmission gate in
* its sampling phase (P1 for A, P2 for B) and on VCM in the other (the
* transfer, where integ1's Cs bottom plate goes to VCM), top plate on VCM.
* Switches: lvt NMOS w = 10, l = 0.15 with lvt PMOS w = 20, l = 0.35
* (about 200 ohm, integ1's input switch). Clocks from bench sources with
* 1 ns edges: 512 kHz, each phase high for 900 ns with 76 ns between them
* (the architecture's integrating phase). Each time a capacitor connects,
* it kicks OUT by up to 200 mV x 2 pF / (C_F + 2 pF).
* Prints
*   kick_mv          the largest dip of OUT below its settled value in the
*                    sampling phases measured (the kick)
*   kick_err_uv      the largest |V(input plate) - OUT's operating point|
*                    at the end of a sampling phase (1 ns before the
*                    phase falls), over the 2nd to 4th periods, both branches
*   kick_err_pct     kick_err_uv as a share of 200 mV, in % (row kick_settle:
*                    well under the 0.05 % that integ1 settles to)
.include ../design/pgia.spice
VDD vdd 0 {vdd}
VRP vrp_s 0 1.1
RRP vrp_s vrefp 100
VRN vrn_s 0 0.7
RRN vrn_s vrefn 100
VCMS vcm_s 0 0.9
RCM vcm_s vcm 100
VINP inp_s 0 0.2
RINP inp_s inp 100
VINN inn_s 0 0
RINN inn_s inn 100
* code 128, SHORT low, gain 1, from CMOS-level sources through 1 k
RT7 vdd t7 1k
RT6 0 t6 1k
RT5 0 t5 1k
RT4 0 t4 1k
RT3 0 t3 1k
RT2 0 t2 1k
RT1 0 t1 1k
RT0 0 t0 1k
RSH 0 short 1k
RS1 vdd s1 1k
RS8 0 s8 1k
RS64 0 s64 1k
RS1B 0 s1b 1k
RS8B vdd s8b 1k
RS64B vdd s64b 1k
XB vrefp vrefn ib_ls iu_ref ib_a1 ib_a2 ib_a3 ib_ota1 ib_ota2 vdd 0 bias
XLS inp inn short t7 t6 t5 t4 t3 t2 t1 t0 lsp lsn ib_ls iu_ref vdd 0 level_shifter
XPGIA lsp lsn out vcm s1 s8 s64 s1b s8b s64b ib_a1 ib_a2 ib_a3 vdd 0 pgia
XMO1 ib_ota1 ib_ota1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CW_OUT out 0 50f
* clocks: period 1953.2 ns (two bits), P1 high 900 ns from 10 ns, P2 high
* 900 ns from 986.6 ns; complements from their own sources
VP1 p1 0 pulse(0 {vdd} 10n 1n 1n 900n 1953.2n)
VP1B p1b 0 pulse({vdd} 0 10n 1n 1n 900n 1953.2n)
VP2 p2 0 pulse(0 {vdd} 986.6n 1n 1n 900n 1953.2n)
VP2B p2b 0 pulse({vdd} 0 986.6n 1n 1n 900n 1953.2n)
* branch A: samples OUT in P1, input plate to VCM in P2
XSAN out p1 ba 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSAP out p1b ba vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTAN vcm p2 ba 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTAP vcm p2b ba vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCSA vcm ba sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* branch B: samples OUT in P2, input plate to VCM in P1
XSBN out p2 bb 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSBP out p2b bb vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTBN vcm p1 bb 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTBP vcm p1b bb vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCSB vcm bb sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.control
let vref = 0
let vstep = 0
let kick_mv = 0
let kick_err_uv = 0
let nok = 0
op
* the operating point is taken with the clocks at their t = 0 values (P1
* and P2 low): no capacitor on OUT and no current in R_F, so v(out) here
* is the settled value that each sampling phase must reach
let vref = v(out)
let vstep = v(out) - v(vcm)
echo "note: OUT - VCM at the operating point $&vstep V"
tran 0.5n 8.2u
foreach k 1 2 3
  let tea = 10e-9 + 900e-9 + $k*1953.2e-9
  let teb = tea + 976.6e-9
  meas tran va find v(ba) at=$&tea
  meas tran vb find v(bb) at=$&teb
  let ea = abs(va - vref)*1e6
  let eb = abs(vb - vref)*1e6
  echo "note: period $k: branch A ends its sampling $&ea uV from OUT's operating point, branch B $&eb uV"
  let kick_err_uv = max(kick_err_uv, max(ea, eb))
  let t0 = 10e-9 + $k*1953.2e-9
  let t1 = t0 + 900e-9
  meas tran omin min v(out) from=$&t0 to=$&t1
  let kick_mv = max(kick_mv, (vref - omin)*1e3)
  let nok = nok + 1
end
if nok < 3
  echo "note: only $&nok of 3 periods measured"
  quit 1
end
let kick_err_pct = kick_err_uv/200e3*100
echo "kick_mv = $&kick_mv"
echo "kick_err_uv = $&kick_err_uv"
echo "kick_err_pct = $&kick_err_pct"
.endc
.end
