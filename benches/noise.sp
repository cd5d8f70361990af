noise: input-referred noise of level shifter and PGIA
* The specification's noise row: .noise of level shifter and amplifier at
* gain 64, from the level shifter's inputs (INP against INN) to the
* modulator's input (OUT - VCM), every resistor's and device's noise on,
* integrated from 1 Hz to 2 kHz, input-referred: vn_uv (limit 4 uV rms).
* At gain 1, the noise at OUT (design review R5; the shared design review,
* L4), all of it OUT - VCM, the voltage the modulator samples:
*   vn_out1_uv       1 Hz to 2 kHz
*   vn_out1_wide_uv  1 Hz to 100 MHz (for the model)
*   vn_out1_hi_uv    fs/2 = 512 kHz to 1 GHz, far above pgia's band limit
*                    at OUT (R_F, C_F: about 2.4 MHz)
*   fold_noise_uv    AN ESTIMATE of the front end's noise in the 2 kHz band
*                    once the modulator samples OUT at fs = 1.024 MHz:
*                    sqrt(vn_out1^2 + vn_out1_hi^2 / 256). Noise under fs/2
*                    stays where it is, so its in-band part is vn_out1;
*                    noise above fs/2 folds into 0..fs/2, taken as white
*                    there, so its in-band share is 2 kHz / 512 kHz = 1/256
*                    (row fold_noise, at most 7 uV).
* These are .noise results of the continuous-time front end; the clocked
* modulator's kT/C noise is not in them (ngspice has no periodic noise).
* The default sparse solver is used: KLU breaks .noise.
* Writes noise_density.txt (the gain-64 density, below) for the datasheet.
.param vin_p=0 vin_n=0 short=0
.param t7=1 t6=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
.param s1=0 s8=0 s64=1
.include fe_fixture.inc
.control
option sparse
* every scalar kept across analyses is made here, in the constant plot
let vn_uv = 0
let vn_out1_uv = 0
let vn_out1_wide_uv = 0
let vn_out1_hi_uv = 0
noise v(out,vcm) vinp dec 20 1 2k
let vn_uv = inoise_total*1e6
* the input-referred density at gain 64 for the datasheet's plot
* (doc/plots/noise.py): frequency, inoise_spectrum (V/sqrt(Hz)),
* frequency, onoise_spectrum, in the run's folder
setplot noise1
wrdata noise_density.txt inoise_spectrum onoise_spectrum
setplot noise2
echo "vn_uv = $&vn_uv"
alterparam s64=0
alterparam s1=1
reset
noise v(out,vcm) vinp dec 20 1 2k
let vn_out1_uv = onoise_total*1e6
echo "vn_out1_uv = $&vn_out1_uv"
noise v(out,vcm) vinp dec 10 1 100meg
let vn_out1_wide_uv = onoise_total*1e6
echo "vn_out1_wide_uv = $&vn_out1_wide_uv"
noise v(out,vcm) vinp dec 20 512k 1g
let vn_out1_hi_uv = onoise_total*1e6
echo "vn_out1_hi_uv = $&vn_out1_hi_uv"
let fold_noise_uv = sqrt(vn_out1_uv^2 + vn_out1_hi_uv^2/256)
echo "note: fold_noise_uv is an estimate: in-band noise plus 1/256 of the noise above fs/2, folded as white noise"
echo "fold_noise_uv = $&fold_noise_uv"
.endc
.end
