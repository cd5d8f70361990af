* pgia_gain: pgia at gains 1, 8, 64. LSP/LSN at 0.7 V common mode through
* 2 k each (about the level shifter's output resistance), a differential AC
* of 1 (+0.5 on LSP, -0.5 on LSN); gain = |v(out)| at 1 Hz. Output offset
* with no mismatch: v(out) - v(vcm) at zero differential input (operating
* point), and the same referred to the input. Load: 300 ohm + 2 pF kit MIM.
.include ../design/pgia.spice
.param vcm_ls = 0.7
VDD vdd 0 {vdd}
VSS vss 0 0
VLP lsp_s 0 dc {vcm_ls} ac 0.5
VLN lsn_s 0 dc {vcm_ls} ac -0.5
RLP lsp_s lsp 2k
RLN lsn_s lsn 2k
VCMS vcm_s 0 dc 0.9
RCM vcm_s vcm 100
* bias pins fed by current sources from VDD (bias block not in this bench)
IB1 vdd ib1 10u
IB2 vdd ib2 10u
IB3 vdd ib3 10u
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
XDUT lsp lsn out vcm s1 s8 s64 s1b s8b s64b ib1 ib2 ib3 vdd vss pgia
RL out ol 300
XCL ol vcm sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.control
set wr_singlescale
op
let vd = v(vdd)
set vdv = "$&vd"
* ---- gain 1 ----
alter vs1 dc = $vdv
alter vs8b dc = $vdv
alter vs64b dc = $vdv
op
let off1 = (v(out) - v(vcm))*1e3
set off1 = "$&off1"
echo "note: gain 1: v(out) = $&v(out), o1 = $&v(xdut.o1), o2 = $&v(xdut.o2)"
ac dec 5 1 10
meas ac gain1 find vm(out) at=1
set gain1 = "$&gain1"
* ---- gain 8 ----
alter vs1 dc = 0
alter vs1b dc = $vdv
alter vs8 dc = $vdv
alter vs8b dc = 0
op
let off8 = (v(out) - v(vcm))*1e3
set off8 = "$&off8"
ac dec 5 1 10
meas ac gain8 find vm(out) at=1
set gain8 = "$&gain8"
* ---- gain 64 ----
alter vs8 dc = 0
alter vs8b dc = $vdv
alter vs64 dc = $vdv
alter vs64b dc = 0
op
let off64 = (v(out) - v(vcm))*1e3
set off64 = "$&off64"
let idd64 = -i(vdd)*1e6
echo "note: gain 64: v(out) = $&v(out), o1 = $&v(xdut.o1), o2 = $&v(xdut.o2), i(vdd) = $&idd64 uA"
ac dec 5 1 10
meas ac gain64 find vm(out) at=1
set gain64 = "$&gain64"
let vos_in64_uv = $off64/64*1e3
echo "gain1 = $gain1"
echo "gain8 = $gain8"
echo "gain64 = $gain64"
echo "vos_out1_mv = $off1"
echo "vos_out8_mv = $off8"
echo "vos_out64_mv = $off64"
echo "vos_in64_uv = $&vos_in64_uv"
.endc
.end
