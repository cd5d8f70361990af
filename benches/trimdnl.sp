* trimdnl: DNL of the level shifter's trim over all 255 steps (design
* review R8). bias + level_shifter, inputs shorted at 0 V, SHORT low, the
* operating point at every code 0..255. LSB = (V(255) - V(0)) / 255 of this
* run; DNL(k) = (V(k) - V(k-1)) / LSB - 1 for k = 1..255. Meant to run with
* signoff's mismatch samples (30): each run is one sample. Prints
*   dnl_lsb      worst |DNL| over the 255 steps of this sample, LSB
*   dnl_code     the code k where it is
*   trim_lsb_uv  the end-point LSB of this sample, uV
* The budget is 0.2 LSB sigma; each sample's worst |DNL| is printed.
* Writes trim_codes.txt (LSP - LSN at each code) for the datasheet.
VDD vdd 0 {vdd}
VRP vrp_s 0 1.1
RRP vrp_s vrefp 100
VRN vrn_s 0 0.7
RRN vrn_s vrefn 100
* inputs shorted at 0 V through 50 ohm each
VIN in_s 0 0
RINP in_s inp 50
RINN in_s inn 50
* TRIM pins through 1 k; SHORT low
* the code: one source swept 0..255 by a DC sweep (each point starts from
* the last one's solution, where 256 separate operating points each began
* from nothing); each TRIM pin is its bit of the code at CMOS levels,
* 0 or VDD (the 0.5 keeps floor() off the integers' rounding)
VCODE code 0 0
RCODE code 0 1G
BT7 t7_s 0 V = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
BT6 t6_s 0 V = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
BT5 t5_s 0 V = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
BT4 t4_s 0 V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
BT3 t3_s 0 V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
BT2 t2_s 0 V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
BT1 t1_s 0 V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
BT0 t0_s 0 V = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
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
* tolerances as in the trimstep bench: at ngspice's defaults the solver's
* error moved a sample's worst DNL by up to 0.022 LSB (30 samples at tt);
* at these, reltol 1e-6 and vntol 1e-9 give the same to 2e-6 LSB
.option reltol=1e-5 vntol=1e-8
.control
dc VCODE 0 255 1
let vc = v(lsp) - v(lsn)
let k = length(vc)
if k < 256
  echo "note: only $&k of 256 codes ran"
  quit 1
end
let lsb = (vc[255] - vc[0]) / 255
let worst = 0
let wk = 0
let j = 1
while j < 256
  let dn = (vc[j] - vc[j-1]) / lsb - 1
  if abs(dn) > worst
    let worst = abs(dn)
    let wk = j
  end
  let j = j + 1
end
let dnl_lsb = worst
let dnl_code = wk
let trim_lsb_uv = lsb * 1e6
echo "dnl_lsb = $&dnl_lsb"
echo "dnl_code = $&dnl_code"
echo "trim_lsb_uv = $&trim_lsb_uv"
* every code's LSP - LSN for the datasheet's plot (doc/plots/trimstep.py):
* the sweep's code and V in trim_codes.txt in the run's folder
wrdata trim_codes.txt vc
.endc
.end
