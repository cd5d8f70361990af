* stability/integ: loop gains of integ1's OTA in its integrating
* configuration (body for benches/run_deck.sh; no title, no models).
*
* The loops are inside integ1, out of a probe's reach, so this body builds a
* COPY OF INTEG1'S TRANSFER-PHASE NETWORK around one ota_fc (k = 1), with the
* same kit parts and sizes as design/integ1.spice, phase P2 held on (branch
* A transferring, branch B sampling):
*   per side: Ci = 8 x 500 fF (summing node to output); branch A's Cs and
*   Cdac (4 + 4 units) with their top plate through the on transfer TG
*   (20/40 um) and their bottom plates through on TGs (10/20 um) to VCM and
*   VREFP/VREFN; branch B's off transfer TG on the summing node; off reset
*   TGs; the same estimated wire loads. Load on each output: integ2's
*   sampling branch (on input TG 4/8 um, 2 x 500 fF, top plate through an
*   on TG 5/10 um to VCM), the CMFB's Cc (250 fF) and the applied Cr set
*   (100 fF through two on TGs 1/2 um), the refreshing set's off TG.
* Two DC helpers exist only in this copy, because the SC network has no DC
* path (in integ1 the charge on Ci and Cc is set by reset and the clocked
* CMFB): 1 G across each Ci (a pole near 40 Hz, five decades under the
* crossover) sets the summing nodes' DC to the outputs', and the CMFB node
* gets its hold-state level, CMC = VBCM + (Vout_cm - VCM), from a
* behavioural source through 1 G (a pole near 200 Hz against the ~0.8 pF
* on CMC). Neither acts at the loops' crossovers.
* Tian probes (double injection, T = (Tv Ti - 1)/(Tv + Ti + 2)):
*   loop diff: at both OTA inputs, driven in antiphase;
*   loop cmfb: at the OTA's CMC gate.
* Prints per loop: pm_deg (180 + phase of T at |T| = 1) and gm_db (-|T| in
* dB where the phase of T reaches -180 deg; if it never does up to 10 GHz,
* the attenuation at the most negative phase, with a note).

VDD VDD 0 {vdd}
VVCM VCM 0 0.9
VRP VREFP 0 1.1
VRN VREFN 0 0.7
IB VDD IB 10u

.subckt stb_tg A B EN ENB VDD VSS wn=1 wp=2
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends stb_tg

* one side of integ1's transfer network (copy), SUM = summing node, OUT =
* output, RF = the DAC level in transfer
.subckt stb_side SUM OUT RF VCM K Q VDD VSS
XCI0 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCI1 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCI2 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCI3 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCI4 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCI5 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCI6 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCI7 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
* DC helper of this copy only (see the header)
RDC SUM OUT 1G
XCS0 T B sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCS1 T B sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCS2 T B sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCS3 T B sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCD0 T R sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCD1 T R sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCD2 T R sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCD3 T R sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
* on: transfer TG, Cs bottom to VCM, Cdac bottom to its level
XSS T SUM VDD VSS VDD VSS stb_tg wn=20 wp=40
XSB B VCM VDD VSS VDD VSS stb_tg wn=10 wp=20
XSR R RF VDD VSS VDD VSS stb_tg wn=10 wp=20
* off: branch B's transfer TG (its top plate on VCM), the reset TGs
XSSB TB SUM VSS VDD VDD VSS stb_tg wn=20 wp=40
XSTB TB VCM VDD VSS VDD VSS stb_tg wn=10 wp=20
XSRS SUM OUT VSS VDD VDD VSS stb_tg wn=10 wp=20
XSVO OUT VCM VSS VDD VDD VSS stb_tg wn=10 wp=20
* estimated wire loads, as in integ1
CWB B VSS 40f
CWR R VSS 40f
CWT T VSS 20f
CWTB TB VSS 20f
CWS SUM VSS 30f
CWO OUT VSS 130f
* integ2's sampling branch on the output
XSI2 OUT B2 VDD VSS VDD VSS stb_tg wn=4 wp=8
XC20 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC21 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XST2 T2 VCM VDD VSS VDD VSS stb_tg wn=5 wp=10
CWB2 B2 VSS 20f
CWT2 T2 VSS 10f
* CMFB: Cc to the CMFB node K, applied Cr set through two on TGs to K,
* refreshing set's off TG
XCC K OUT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCR KR QR sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XSC KR K VDD VSS VDD VSS stb_tg wn=1 wp=2
XSO QR OUT VDD VSS VDD VSS stb_tg wn=1 wp=2
XSOF Q OUT VSS VDD VDD VSS stb_tg wn=1 wp=2
.ends stb_side

XP SUMP OUTP VREFP VCM CMN QP VDD 0 stb_side
XN SUMN OUTN VREFN VCM CMN QN VDD 0 stb_side
* the refreshing sets' caps (K side on VBCM, Q side on VCM)
XCRFP KFP QP sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCRFN KFN QN sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XSKFP KFP VBCM VDD 0 VDD 0 stb_tg wn=1 wp=2
XSKFN KFN VBCM VDD 0 VDD 0 stb_tg wn=1 wp=2
CWCMC CMN 0 10f
* DC helper of this copy only: hold-state level of the CMFB node
ECMH CMH 0 value={v(VBCM) + (v(OUTP) + v(OUTN))/2 - 0.9}
RCMH CMH CMN 1G

* probes: V source from the network (driver) to the OTA input (load), the
* current injected at the load side node
VPP SUMP XPP 0 ac 0
VZP XPP GINN 0
IPP 0 XPP 0 ac 0
VPN SUMN XPN 0 ac 0
VZN XPN GINP 0
IPN 0 XPN 0 ac 0
VPC CMN XPC 0 ac 0
VZC XPC GCMC 0
IPC 0 XPC 0 ac 0

XOTA GINP GINN OUTP OUTN GCMC VBCM IB VDD 0 ota_fc k=1

.control
op
echo "note: op: outp $&v(outp) outn $&v(outn) sump $&v(sump) cmc $&v(gcmc) vbcm $&v(vbcm)"
* loop diff: voltage injection in antiphase, then current injection
alter vpp ac=1
alter vpn ac=-1
ac dec 40 1 10G
alter vpp ac=0
alter vpn ac=0
alter ipp ac=1
alter ipn ac=-1
ac dec 40 1 10G
alter ipp ac=0
alter ipn ac=0
* loop cmfb
alter vpc ac=1
ac dec 40 1 10G
alter vpc ac=0
alter ipc ac=1
ac dec 40 1 10G
let tv_d = -(ac1.v(sump) - ac1.v(sumn))/(ac1.v(ginn) - ac1.v(ginp))
let ti_d = -(ac2.i(vpp) - ac2.i(vpn))/(ac2.i(vzp) - ac2.i(vzn))
let t_d = (tv_d*ti_d - 1)/(tv_d + ti_d + 2)
let tv_c = -ac3.v(cmn)/ac3.v(gcmc)
let ti_c = -ac4.i(vpc)/ac4.i(vzc)
let t_c = (tv_c*ti_c - 1)/(tv_c + ti_c + 2)
setplot ac4
let f = frequency
let nloop = 0
foreach lp d c
  if nloop = 0
    echo "note: loop diff"
  else
    echo "note: loop cmfb"
  end
  let nloop = nloop + 1
  let tdb = db(t_$lp)
  let tph = 180/pi*cph(t_$lp)
  let a0 = tdb[0]
  let fu = -1
  meas ac fu when tdb=0 cross=1
  let pm = -999
  if fu > 0
    meas ac phu find tph at=$&fu
    let pm = 180 + phu
  end
  let fg = -1
  meas ac fg when tph=-180 cross=1
  if fg > 0
    meas ac tg find tdb at=$&fg
    let gm = -tg
  else
    let imin = 0
    let pmin = tph[0]
    let k = 0
    let npt = length(tph)
    while k < npt
      if tph[k] < pmin
        let pmin = tph[k]
        let imin = k
      end
      let k = k + 1
    end
    let gm = -tdb[imin]
    let fmin = f[imin]
    echo "note: phase never reaches -180 deg up to 10 GHz; gm_db is the attenuation at the most negative phase, $&pmin deg at $&fmin Hz"
  end
  echo "note: dc loop gain $&a0 dB, unity-gain frequency $&fu Hz"
  echo "pm_deg = $&pm"
  echo "gm_db = $&gm"
end
.endc
