noise: input-referred noise of level shifter and PGIA
* The specification's noise row: .noise of level shifter and amplifier at
* gain 64, from the level shifter's inputs (INP against INN) to the
* modulator's input (OUT - VCM), every resistor's and device's noise on,
* integrated from 1 Hz to 2 kHz, input-referred: vn_uv (limit 4 uV rms).
* Also, at gain 1, the noise at OUT (design review R5; second review case 3):
*   vn_out1_uv       OUT - VCM, 1 Hz to 2 kHz
*   vn_out1_wide_uv  OUT - VCM, 1 Hz to 100 MHz: what the modulator's
*                    sampling folds into 0..fs/2 (fs = 1.024 MHz); the model
*                    takes it as white noise folded into the band
* These are .noise results of the continuous-time front end; the clocked
* modulator's kT/C noise is not in them (ngspice has no periodic noise).
* The default sparse solver is used: KLU breaks .noise.
.param vin_p=0 vin_n=0 short=0
.param t7=1 t6=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
.param s1=0 s8=0 s64=1
.include fe_fixture.inc
.control
option sparse
noise v(out,vcm) vinp dec 20 1 2k
setplot noise2
let vn_uv = inoise_total*1e6
echo "vn_uv = $&vn_uv"
alterparam s64=0
alterparam s1=1
reset
noise v(out,vcm) vinp dec 20 1 2k
setplot noise4
let vn_out1_uv = onoise_total*1e6
echo "vn_out1_uv = $&vn_out1_uv"
noise v(out,vcm) vinp dec 10 1 100meg
setplot noise6
let vn_out1_wide_uv = onoise_total*1e6
echo "vn_out1_wide_uv = $&vn_out1_wide_uv"
.endc
.end
