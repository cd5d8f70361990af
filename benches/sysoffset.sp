* sysoffset: systematic offset of the level shifter (design review R1)
* bias + level_shifter, no mismatch, inputs shorted at 0 V, code 128.
* Prints vsys_uv = LSP - LSN in uV (limit: |vsys| <= 100 uV at each corner).
* The reference comes from the bench through 100 ohm; the op-amps' bias
* inputs are loaded by NMOS diodes: the op-amps' MB1 (w = 40, l = 1) and
* stand-ins for the OTAs (w = 10, l = 1).
VDD vdd 0 {vdd}
VRP vrp_s 0 1.1
RRP vrp_s vrefp 100
VRN vrn_s 0 0.7
RRN vrn_s vrefn 100
* inputs: 0 V through 50 ohm each (shunt and its Kelvin leads)
VIN in_s 0 0
RINP in_s inp 50
RINN in_s inn 50
* control pins through 1 k from CMOS-level sources: code 128, SHORT low
VHI hi_s 0 {vdd}
VLO lo_s 0 0
RT7 hi_s t7 1k
RT6 lo_s t6 1k
RT5 lo_s t5 1k
RT4 lo_s t4 1k
RT3 lo_s t3 1k
RT2 lo_s t2 1k
RT1 lo_s t1 1k
RT0 lo_s t0 1k
RSH lo_s short 1k
XB vrefp vrefn ib_ls iu_ref ib_a1 ib_a2 ib_a3 ib_ota1 ib_ota2 vdd 0 bias
XLS inp inn short t7 t6 t5 t4 t3 t2 t1 t0 lsp lsn ib_ls iu_ref vdd 0 level_shifter
* loads: the op-amps' and OTAs' NMOS diodes
XL1 ib_a1 ib_a1 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XL2 ib_a2 ib_a2 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XL3 ib_a3 ib_a3 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XL4 ib_ota1 ib_ota1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XL5 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
.control
op
let vsys = (v(lsp) - v(lsn)) * 1e6
print vsys
let iref = i(VRN)*1e6
echo "note: I_REF (uA) from the VREFN pin"
print iref v(lsp) v(lsn) v(xls.sp) v(xls.sn) v(ib_ls) v(iu_ref) v(ib_a1) v(xb.vg) v(xb.vcp) v(xb.fb) v(xb.nb) v(xb.su) v(xb.pr)
echo "vsys_uv = $&vsys"
.endc
.end
