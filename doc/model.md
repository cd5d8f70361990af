# Heitrim: the real-number model

`model/heitrim_model.sv` and its blocks (`hm_frontend`, `hm_integ`,
`hm_comparator`, `hm_clkgen`, one module a block) model the channel in
SystemVerilog reals for Icarus Verilog 13 (`iverilog -g2012`). The model
bench (`benches/model_bench.py`, bench `model` in signoff/heitrim.toml)
measures its parameters on transistors at the corner, runs it, and prints
the SNDR row's figure. The trim logic's bench drives the same model with its
typical defaults. Its interface (ports, the real variables `vinp`, `vinn`,
`vos_in`, the plusargs) is written at the top of heitrim_model.sv.

## Architecture modelled

The first cut's modulator, as integ1 is drawn: a second-order
Boser-Wooley loop, run at the bit rate, with two double-sampled
integrators. Each integrator has two branches, and **each branch has its
own input capacitor and its own DAC capacitor pair** (per-branch DAC pairs;
the architecture's "DAC path" decision). Branch A samples in P1 (CLK high)
and transfers in P2; branch B the other way round. Each half period n,
with y_n = Q decided at the edge that starts it:

    y_n     = (X2[n] - vos) > (y_(n-1) ? -hys/2 : +hys/2)        comparator
    X1[n+1] = X1[n] + a1_k u[n]  - b1_k y_n V_REF (+ leak, settling, noise)
    X2[n+1] = X2[n] + a2_k X1[n] - b2_k y_n V_REF
    k       = B in P1, A in P2;   a1 = b1 = 0.25, a2 = 0.25, b2 = 0.125

(b2 = 2 a2 b1 gives NTF = (1 - z^-1)^2; a 1-bit quantiser's gain is free.)
Because a_k and b_k belong to the branch that transfers, a difference e
between the branches multiplies the transferred charge by (-1)^n e/2: the
input's share images the input to fs/2 - fin (out of band), and the DAC's
share moves the shaped quantisation noise from near fs/2 into band. The
model carries both.

## What each block carries

| Block | Equation (model) | Parameters |
|---|---|---|
| front end (level shifter + PGIA) | v_x = G(g) (v_in + vos_in + (trim - 128) 50 uV); one pole: y += (v_x - y)(1 - exp(-T/2 / tau)) each half period; OUT = y + n_fe | fe_gain1/8/64, fe_pole_hz, vos_in_uv, trim_step_uv, fe_fold_uv, fe_vn64_uv |
| front-end noise | white per sample, sigma = 16 x in-band figure (its in-band share after sampling, 2 kHz of 512 kHz, is the figure); gain 1: fe_fold_uv = sqrt(vn_1^2 + (vn_wide^2 - vn_1^2) / 256) from the gain-1 .noise at OUT in band (vn_1) and to 100 MHz (vn_wide); gains 8 and 64: the gain-64 in-band input-referred .noise. **An estimate** | fe_fold_uv, fe_vn64_uv |
| integ1, integ2 | q = a_k v_k - (y ? bp_k : -bn_k) V_REF - s isi_k + n_ktc; X_id = p X + g q + dx0_k, p = (1 + 1/A)/(1 + (1 + a + b)/A), g = 1/(1 + (1 + a + b)/A) | i*_a_a, i*_a_b, i*_bp/bn_a/b, i*_dx0_a/b_mv, i*_isi_a/b_mv, i*_a0_db |
| settling, slew | the step settles in T/2 - t_gap with tau = 1/(2 pi beta GBW), slewing first when \|dX\| > SR tau (Malcovati et al., "Behavioral modeling of switched-capacitor sigma-delta modulators", IEEE TCAS-I, 2003); output clipped at xmax | i*_gbw_mhz, i*_slew_vus, i*_beta, t_gap_ns, i*_xmax |
| kT/C | n_ktc ~ N(0, a_k^2 4kT (Cs + Cdac)/Cs^2) per transfer (both capacitors, both sides, input-referred), seeded. **An estimate**: ngspice gives no clocked circuit's noise | i*_cs_pf, i*_cdac_pf, temp_c |
| DAC | V_REF = VREFP - VREFN at the pins; each branch's Cdac/Ci for Y = 1 and 0; s isi_k, the extra DAC step of a transfer after a change of the bit (s = +-1 then, 0 otherwise) | vref, i*_bp/bn, i*_isi |
| comparator | offset and hysteresis as above; Q = 0 in reset | cmp_vos_mv, cmp_hys_mv |
| clkgen | BS = Q, 1 ns after each edge; a_k caught 10 ns after the fall, b_k and a_k moved on 19 ns after the rise; D[1:0] = {b_k, a_k} at P1's rise, 10 ns after the next rising edge | none |

Noise is seeded (`+seed=N`, the bench passes SIGNOFF_SEED); `+noise_off`
turns every source off, `+noise_fe_off` and `+noise_ktc_off` one each.

## Where each parameter comes from

Five block runs (benches/model_blocks.py, deck bodies in
benches/model_blocks/), at the corner signoff gives, from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST (integ1 extracted from its layout):

| Run | Circuit | Gives |
|---|---|---|
| integ1 | integ1 (extracted), clkgen, integ2 as load; the bit from the bench, changed 7 ns after an edge; three segments from reset (DAC alone twice, with the changes before one branch's transfers and then the other's; 0.2 V in with Y = 1) | per branch: a (Cs/Ci), b (Cdac/Ci), dx0, isi (from the transfers after a change); tau (from the 20 % to 2 % error of the DAC steps, giving GBW with the design beta); the steepest slope from 80 % to 20 % of the error (a lower bound of the slew rate: the steps do not slew) |
| integ2 | integ2 (schematic), clkgen, the comparator as load, its input from a bench source | the same for integ2 |
| ota | each ota_fc (k = 1, 0.5) in an inverting loop of 1 G resistors, two operating points at +-0.2 V | A0 of each OTA (the leak; the branch figures are corrected for it) |
| fe | bias, level shifter, PGIA (benches/fe_fixture.inc) | gains at 1/8/64, offset and pole at gain 1, the gain-1 noise at OUT (1 Hz - 2 kHz and 1 Hz - 100 MHz, .noise, default sparse solver) and the gain-64 in-band noise |
| cmp | the comparator, LATCH from a bench pulse, a +-1 mV ramp up and down (20 uV a decision), reltol 1e-5 | offset and hysteresis, counted from the decisions (20 uV resolution) |

Design values the model takes as they are: Cs and Cdac (for kT/C), beta
= Ci/(Ci + Cs + Cdac + 0.3 pF), t_gap = 20 ns.

## The SNDR run

gain 1, 100 mV at 500 Hz (-6 dBFS of the +-200 mV range; -12 dB of V_REF_IN
= 0.4 V), 1024 bits of start, then 2^16 bits of BS; 0.1 % added to branch
A's Cs and Cdac in both integrators, on top of the measured branches: **hi**
(both 0.1 % high) and **opp** (Cs high, Cdac low). measure/sndr.py: Hann
window, in-band bins 3 .. 2 kHz, signal bins +-3 around 500 Hz; sndr_db is
the worse direction. The bench also runs each budget term alone (on branches
set to their mean, "matched"): quantisation (noise off), kT/C, the front
end, and the measured branches with noise off.

## Figures at tt

Run: `signoff sim signoff/heitrim.toml model --corner tt` on this branch
(commit "Model bench: the budget's terms on matched branches; doc/model.md"), 5 min 27 s.

| Parameter | Value | Run |
|---|---|---|
| front-end gain at gain 1 / 8 / 64 | 0.99701 / 7.9753 / 63.741 | fe |
| offset at gain 1, input-referred | -18.3 uV | fe |
| pole at OUT, gain 1 | 1.60 MHz | fe |
| OUT noise, gain 1: 1 Hz - 2 kHz / to 100 MHz | 3.90 / 66.1 uV | fe |
| folded front-end noise in band (estimate) | 5.68 uV | fe |
| gain-64 in-band noise, input-referred | 2.47 uV | fe |
| OTA A0, integ1 / integ2 | 63.9 / 63.9 dB | ota |
| integ1 a_A / a_B | 0.250312 / 0.249487 (A - B = +3302 ppm) | integ1 |
| integ1 b_A / b_B | 0.251237 / 0.250651 (+2335 ppm) | integ1 |
| integ1 dx0_A / dx0_B | -0.062 / +0.137 mV | integ1 |
| integ1 isi_A / isi_B | -0.020 / +0.023 mV | integ1 |
| integ1 tau, GBW (beta 0.65), slope | 12.38 ns, 19.8 MHz, 6.06 V/us | integ1 |
| integ2 a_A / a_B | 0.249989 / 0.250149 (-639 ppm) | integ2 |
| integ2 b_A / b_B | 0.125361 / 0.125385 (-192 ppm) | integ2 |
| integ2 isi_A / isi_B | -0.045 / -0.075 mV | integ2 |
| integ2 tau, GBW (beta 0.69), slope | 7.38 ns, 31.3 MHz, 5.10 V/us | integ2 |
| VREFP - VREFN at the pins | 0.3985 V | integ1, integ2 |
| comparator offset / hysteresis | 0 / -0.02 mV (within the 20 uV step) | cmp |

| Term (in band, at the input) | SNDR alone | rms |
|---|---|---|
| quantisation, matched branches | 97.2 dB | 0.97 uV |
| kT/C (estimate) | 78.8 dB | 8.06 uV over quantisation (8.05 uV by its equation) |
| front end, folded (estimate) | 83.1 dB | 4.85 uV |
| the branches as measured, noise off | 68.1 dB | 27.7 uV |
| measured + 0.1 % hi, noise off | 64.3 dB | 43.1 uV |
| measured + 0.1 % opp, noise off | 74.4 dB | 13.5 uV |
| **hi, every term** | **64.43 dB** | |
| **opp, every term** | **74.10 dB** | |
| **sndr_db (worse)** | **64.43 dB** (limit 70) | |

## The spectrum

The bench keeps the worse direction's 2^16 counted bits, one a line, in its
run folder (bits_worst.txt; a note line names it, the direction, fs, the
input and the band). doc/plots/spectrum.py draws their spectrum (the
datasheet's model spectrum) with measure/sndr.py's window and scale, and
measures the SNDR again from the file: it must be the log's sndr_db within
0.01 dB. Run: `signoff sim signoff/heitrim.toml model --corner tt --out
build/signoff/heitrim` on the commit after "Model's clkgen: D at P1's rise,
as the circuit now" (5 min 21 s): sndr_hi_db 65.19, sndr_opp_db 72.92,
sndr_db 65.19 dB (hi; limit 70). Its in-band floor is flat, near -100 dBFS
per bin, not shaped: the branch mismatch folds the shaped noise from near
fs/2 into band, as the budget's terms above say; the input's image stands
near fs/2 - fin. The table above is of an earlier commit (64.43 dB).

## Figures at the three corners

Runs: `signoff sim signoff/heitrim.toml model --corner tt`, then
`--corner ss_cold`, then `--corner ff_hot`, one after the other on this
branch (the code of the tt run above; wall time 5 min 27 s, 4 min 51 s,
4 min 35 s; the integ1 block run is the longest, 251 to 309 s).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| integ1 branches, Cs A - B / Cdac A - B | +3302 / +2335 ppm | +2803 / +2175 ppm | +3197 / +2730 ppm |
| integ2 branches, Cs / Cdac | -639 / -192 ppm | -239 / +18 ppm | -583 / -110 ppm |
| OTA A0 (integ1) | 63.9 dB | 65.4 dB | 60.2 dB |
| integ1 GBW (tau) | 19.8 MHz | 15.2 MHz | 20.1 MHz |
| folded front-end noise (estimate) | 5.68 uV | 4.80 uV | 6.65 uV |
| quantisation, matched | 97.2 dB | 96.5 dB | 95.4 dB |
| kT/C alone (estimate) | 78.8 dB | 79.6 dB | 77.8 dB |
| front end alone (estimate) | 83.1 dB | 84.5 dB | 81.6 dB |
| measured branches, noise off | 68.1 dB | 70.1 dB | 66.9 dB |
| hi / opp, every term | 64.43 / 74.10 dB | 64.79 / 76.20 dB | 63.31 / 71.92 dB |
| **sndr_db** | **64.43 dB** | **64.79 dB** | **63.31 dB** |

## Why sndr misses 70 dB

It misses at every corner (63.3 to 64.8 dB). The branches of the drawn
integ1 differ: on its extracted netlist branch A's input charge gain is
0.28 to 0.33 % above branch B's and its DAC charge gain 0.22 to 0.27 %
(integ1 block run, the three corners). The DAC share folds the shaped noise from near
fs/2 into band: at tt, alone and with noise off, the measured branches leave 68.1 dB,
already under the row; the row's further 0.1 % in the same direction
("hi") takes it to 64.4 dB, while the opposite direction cancels part of
the layout's difference (74.1 dB). Every other term is inside the
architecture's budget (quantisation 97 dB, kT/C 79 dB, front end 83 dB).
The same integ1 block run on integ1's schematic instead (no extraction,
the bias, clkgen and integ2 of the tt run, run outside signoff at
tt) gives +231 ppm (Cs) and -11 ppm (Cdac): the difference comes with the
layout's extracted parasitics, not with the schematic. The DAC path changes only together with the
transistor circuit, so nothing here changes it; the ways out are those of
the architecture's SNDR budget (branches matched in the layout to well
under 0.1 %, one DAC pair shared by both branches, or an NTF zero at
fs/2), each a redraw of integ1.

## The agree hook

`model.hook.agree_densities(params, workdir)` runs the model with its
noise off at -150, 0 and +150 mV (gain 1, INN 0 V, trim 128), RSTN released
mid-P1 at 2.25 periods as in the dc bench, and counts 384 bits after 64. The
dc bench now runs the model's block runs after its three transistor runs and
prints agree_fs_pct and density_model_*; the whole dc bench was not run
with it. On its own, with the parameters of the tt run above: 0.312500,
0.500000, 0.684896 against the transistors' 0.3125, 0.5026, 0.6849 (the
README's clean-clone CI run of commit 5c2d068): 0.52 % of the span at 0 V,
one count of 384, the worst of the three (limit 1 %).

## The planted fault

tests/faults/integ2_cdac_unit_off.patch leaves integ2's branch A DAC unit
on side P off. Applied to a scratch copy (`signoff sim signoff/heitrim.toml
model --corner tt` there): integ2's branch A DAC charge gain 0.0608
against branch B's 0.1253 (-69 %), sndr_db 59.09 dB. It is the [[fault]]
integ2_cdac_unit_off with fails = "spec:sndr".

## What is not modelled

The comparator's noise and metastability; the front end's flicker as a
coloured process (its in-band part is folded as white); a common-mode
path; the settling of the reference pins; any dependence of the branch
gains on X beyond the OTA's leak.
