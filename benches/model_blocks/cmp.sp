* model bench, block run "cmp": the comparator's offset and hysteresis.
* The comparator alone, its LATCH from a bench pulse standing for clkgen's
* (high for 10 ns, 3 ns after each CLK edge of 512 kHz: the gap in which
* it decides, 0.2 ns edges through 50 ohm), RSTB low for the first 4 half
* periods, its inputs INP = VCM + v/2, INN = VCM - v/2 from bench sources
* through 100 ohm (integ2's outputs stand there), Q loaded by 10 fF (a
* clkgen input). v ramps from -1 mV to +1 mV over 100 decisions (20 uV a
* decision), then back to -1 mV over 100 more. Tight tolerances: at the
* default reltol (1e-3 of 0.9 V) the decisions near the threshold were
* numerical noise.
* Body for benches/model_bench.py, which reads Q 488 ns after each decision from
* the record (wrdata cmp.txt: q, v) and counts the decisions on each ramp:
*   v_up   = -1 mV + (zeros on the way up) x 20 uV
*   v_down = +1 mV - (ones on the way down) x 20 uV
*   offset = (v_up + v_down) / 2,  hysteresis = v_up - v_down
.param per=1953.125n
.param th=976.5625n
.param t0=10n
.param tr={t0+4*th+5n}
VDDD VDDD 0 {vdd}
VCM VCM 0 0.9
VLT LTS 0 PULSE(0 {vdd} {t0+3n} 0.2n 0.2n 10n {th})
RLT LTS LATCH 50
VRSTB RSTS 0 PWL(0 0 {tr} 0 {tr+1n} {vdd})
RRSTB RSTS RSTB 50
* v: -1 mV until the first decision after the release (edge 5), +1 mV 100
* half periods later, -1 mV 100 after that
VVD VDS 0 PWL(0 -1m {t0+5*th} -1m {t0+105*th} 1m {t0+205*th} -1m)
EP INPS VCM VDS 0 0.5
EN INNS VCM VDS 0 -0.5
RP INPS INP 100
RN INNS INN 100
XCMP INP INN LATCH RSTB Q QB VDDD 0 comparator
CQ Q 0 10f
CQB QB 0 10f
.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8
.control
save v(q) v(vds)
tran 0.1n 201u 0 10n
wrdata cmp.txt v(q) v(vds)
echo "note: cmp record written"
.endc
.end
