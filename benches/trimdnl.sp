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
.control
* the supply of this run, for CMOS-high code levels
let vh = @VDD[dc]
let vc = vector(256)
let k = 0
let codes = vector(256)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99 100 101 102 103 104 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120 121 122 123 124 125 126 127 128 129 130 131 132 133 134 135 136 137 138 139 140 141 142 143 144 145 146 147 148 149 150 151 152 153 154 155 156 157 158 159 160 161 162 163 164 165 166 167 168 169 170 171 172 173 174 175 176 177 178 179 180 181 182 183 184 185 186 187 188 189 190 191 192 193 194 195 196 197 198 199 200 201 202 203 204 205 206 207 208 209 210 211 212 213 214 215 216 217 218 219 220 221 222 223 224 225 226 227 228 229 230 231 232 233 234 235 236 237 238 239 240 241 242 243 244 245 246 247 248 249 250 251 252 253 254 255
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
* code and V in trim_codes.txt in the run's folder (a plot of its own, whose
* scale is the code)
setplot new
let code = vector(256)
let vdiff = const.vc
setscale code
wrdata trim_codes.txt vdiff
.endc
.end
