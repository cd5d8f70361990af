# Residual offset after trim: the per-hold breakdown

The specification's residual row: for each process corner and each of 30
mismatch samples, the code is chosen at 27 C and 1.8 V by the search on the
operating point (benches/trim_op_body.sp), then held at -40, 27 and 85 C
and at 1.62, 1.8 and 1.98 V; the residual is the worst |offset| over the
nine holds, input-referred at gain 64 (transistors, schematic, operating
point). Limit 200 uV; stretch 80 uV.

Every figure below comes from one run, on commit 713847b (its design files
equal those of the commits after it but for comments):

    signoff sim signoff/heitrim.toml trim_op --corner tt,ss_cold,ff_hot -j 2

which ran the row's 30 samples at each corner (sample N draws with seed N),
90 searches, each printing its nine holds on note lines. The run would have
failed if any hold had come from ngspice's transient fallback (run_deck.sh
strict, the shared design review, L1); none did. The breakdown is read
from the 90 logs (build/signoff/heitrim/spec/trim_op/*/command.log of that
run; not kept).

This is the residual's second recorded attempt. The first (the whole
sign-off run before the review of the first landing) missed the row:
455 uV at ss_cold sample 20 (a transient-fallback reading) and 426 uV at
ff_hot sample 17 (A1's PMOS cascode in triode at 1.62 V); see the design
failures, "the front end on its operating point" and "the front end's
repairs".

## The row

| Corner | Worst of 30 | Sample (code) | Median | Over 80 uV | Over 50 uV |
|---|---|---|---|---|---|
| tt | 96.7 uV | 12 (87) | 40.7 uV | 2 | 11 |
| ss_cold | 97.2 uV | 16 (121) | 38.1 uV | 2 | 10 |
| ff_hot | 88.3 uV | 1 (98) | 37.6 uV | 1 | 10 |

residual: met on the schematic, 97.2 uV worst of 90 (ss_cold sample 16).
residual_stretch (80 uV): missed in 5 of 90 searches.
hold_tolerance: the nine holds at reltol 1e-5 and 1e-4 differ by at most
1.35e-5 uV (ss_cold sample 1).

## Where the worst hold lies

The worst hold of each of the 90 searches:

| Hold | Searches |
|---|---|
| -40 C, 1.62 V | 28 |
| -40 C, 1.8 V | 1 |
| -40 C, 1.98 V | 16 |
| 27 C, 1.62 V | 2 |
| 27 C, 1.8 V | 4 |
| 85 C, 1.62 V | 8 |
| 85 C, 1.8 V | 1 |
| 85 C, 1.98 V | 30 |

By temperature: -40 C 45, 27 C 6, 85 C 39. By supply: 1.62 V 38,
1.8 V 6, 1.98 V 46. The 27 C holds are worst only where the search's own
quantisation (up to 27 uV at 27 C, 1.8 V) leads.

Each hold over all 90 searches (uV):

| Hold | max abs | rms | mean |
|---|---|---|---|
| -40 C, 1.62 V | 97.2 | 38.7 | -0.1 |
| -40 C, 1.8 V | 94.6 | 37.3 | -0.4 |
| -40 C, 1.98 V | 96.7 | 36.9 | -0.8 |
| 27 C, 1.62 V | 34.3 | 16.6 | 1.0 |
| 27 C, 1.8 V | 27.3 | 14.8 | 0.8 |
| 27 C, 1.98 V | 29.6 | 15.1 | 0.5 |
| 85 C, 1.62 V | 91.8 | 31.4 | 4.1 |
| 85 C, 1.8 V | 94.5 | 32.8 | 3.9 |
| 85 C, 1.98 V | 95.8 | 34.4 | 3.7 |

Largest spread of one sample's three supplies at one temperature: 33.9 uV
at -40 C, 29.4 uV at 27 C, 27.6 uV at 85 C. The first cut's supply
sensitivity at 1.62 V (the cascode in triode, review L1) is gone: ff_hot
sample 17, 426 uV then, holds -68.6 / -73.2 / -79.3 uV at -40 C and
49.7 / 51.7 / 47.5 uV at 85 C (1.62 / 1.8 / 1.98 V). ss_cold sample 20,
455 uV then, holds within 7.2 uV; sample 18 within 53.6 uV.

## What is left

The mean of every hold is within 4 uV of zero and its rms grows from
15-17 uV at 27 C (the search's quantisation and the supply) to 31-39 uV at
the temperature ends: the residual is the drift of what was trimmed at
27 C, carried by the mismatch of each sample, as the architecture's budget
expects (the kit's mismatch is a threshold shift whose effect at the output
goes with gm ratios that move with temperature). At 2.5 sigma the drift is
about 2.5 x 38.7 = 97 uV, inside the budget's 100 uV line; the worst of 90
reads 97.2 uV, under the 200 uV row with 51 % margin, and over the 80 uV
stretch in 5 searches. Samples 1, 12, 16 and 17 are among the five worst
at every corner: the same mismatch draws, whatever the process.
