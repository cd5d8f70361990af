* opamp_ac: opamp2s alone, open loop with a DC servo, loaded as A3 is
* (2 pF MIM behind 300 ohm, as the modulator's sampling capacitor and switch).
* Prints a0_db, gbw_mhz, unity_mhz, pm_deg_ol, gm_db_ol (open loop, read as
* unity feedback into 2 pF: harder than any working loop, where A3 has a
* feedback factor near 0.4-0.5 and A1/A2 at unity see no 2 pF) and
* vn_opamp_uv (input-referred, 1 Hz to 2 kHz), with notes of each device's
* share. Inputs at 0.8 V common mode (A3's input level).
.param vcm_in = 0.8
VDD vdd 0 {vdd}
VSS vss 0 0
* bias pin fed by a current source from VDD (the bias block is not in this bench)
IB vdd ib 10u
* input: 0.8 V through 100 ohm, AC 1 on INP
VIN inp_s 0 dc {vcm_in} ac 1
RIN inp_s inp 100
* DC servo: OUT -> 1 G -> INN, INN held to AC ground by 1 F to the input source
* node's DC level (the loop is closed at DC only, corner near 0.2 nHz)
RSV out inn 1e9 noisy=0
CSV inn vref 1
VREF vref 0 dc {vcm_in}
XOP inp inn out ib vdd vss opamp2s
* load: sampling switch (300 ohm) and 2 pF kit MIM to the common mode
RL out ol 300
XCL ol vref sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.control
set wr_singlescale
op
echo "note: op v(out) = $&v(out)  v(xop.x) = $&v(xop.x)  i(vdd) = $&i(vdd)"
ac dec 20 0.1 10g
let a = v(out)
let adb = db(a)
let ph = 180/pi*cph(a)
meas ac a0 find adb at=1
meas ac fu when adb=0
meas ac phu find ph when adb=0
let a0_db = a0
* GBW from the one-pole slope (|A| x f at 100 kHz); the 0 dB crossing with
* 2 pF at unity feedback is printed as unity_mhz: with Rz above 1/gm1 the
* response has a shelf near gm1 Rz (about 8 dB) and the two differ.
meas ac a100k find vm(out) at=1e5
let gbw_mhz = a100k*1e5/1e6
let unity_mhz = fu/1e6
* phase is referred to the non-inverting input: 0 at DC, margin = 180 + phase
let pm_deg_ol = 180 + phu
meas ac f180 when ph=-180
meas ac g180 find adb when ph=-180
let gm_db_ol = -g180
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
echo "unity_mhz = $&unity_mhz"
echo "pm_deg_ol = $&pm_deg_ol"
echo "gm_db_ol = $&gm_db_ol"
noise v(out) VIN dec 20 1 2k 1
setplot noise2
echo "note: noise 1 Hz-2 kHz, input-referred, from xm1 $&inoise_total.m.xop.xm1.msky130_fd_pr__nfet_01v8_lvt V rms"
echo "note: noise 1 Hz-2 kHz, input-referred, from xm2 $&inoise_total.m.xop.xm2.msky130_fd_pr__nfet_01v8_lvt V rms"
echo "note: noise 1 Hz-2 kHz, input-referred, from xm3 $&inoise_total.m.xop.xm3.msky130_fd_pr__pfet_01v8_lvt V rms"
echo "note: noise 1 Hz-2 kHz, input-referred, from xm4 $&inoise_total.m.xop.xm4.msky130_fd_pr__pfet_01v8_lvt V rms"
echo "note: noise 1 Hz-2 kHz, input-referred, from xm10 $&inoise_total.m.xop.xm10.msky130_fd_pr__nfet_01v8_lvt V rms"
echo "note: noise 1 Hz-2 kHz, input-referred, from xm11 $&inoise_total.m.xop.xm11.msky130_fd_pr__nfet_01v8_lvt V rms"
echo "note: noise 1 Hz-2 kHz, input-referred, from xm5 $&inoise_total.m.xop.xm5.msky130_fd_pr__nfet_01v8 V rms"
echo "note: noise 1 Hz-2 kHz, input-referred, from xm6 $&inoise_total.m.xop.xm6.msky130_fd_pr__pfet_01v8_lvt V rms"
echo "note: noise 1 Hz-2 kHz, input-referred, from xm8 $&inoise_total.m.xop.xm8.msky130_fd_pr__nfet_01v8 V rms"
let vn_opamp_uv = inoise_total*1e6
* ngspice integrates to an rms value (V): no square root here
echo "vn_opamp_uv = $&vn_opamp_uv"
.endc
.end
