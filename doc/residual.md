# Heitrim: the residual, hold by hold

The specification's residual row (at most 200 uV, stretch 80 uV): for each
process corner and each of 30 mismatch samples, the trim code is chosen at
27 C and 1.8 V by a search on the operating point, then held at -40, 27
and 85 C and at 1.62, 1.8 and 1.98 V; the residual is the worst |offset|
over the nine holds, input-referred at gain 64.

The latest figure: 85.7 uV worst of 90 (ss_cold, sample 26) in the
clean-clone CI run of commit 81a93e2, after the level shifter's and the
bias block's repairs of the crossings (Heitrim: datasheet). The breakdown
hold by hold below is from the earlier run named next, before those
repairs; it has not been redone on that run's logs.

Run: `signoff sim signoff/heitrim.toml trim_op --corner tt,ss_cold,ff_hot -j 4`
(30 samples at each corner, 90 searches, schematic), on the front end of
the shared design review's repairs L1 and L10 (opamp2s's cascode biased
from a replica of the folding source's drop; trim_op failing on ngspice's
transient fallback and solving each hold at reltol 1e-5 and 1e-4). The
summary below was read from the 90 searches' logs (their note lines, one a
hold). It is the residual's second recorded attempt; the first (455 uV at
ss_cold, 426 uV at ff_hot) is in Design failures, the front end on its
operating point.

- Worst of 90: 97.2 uV (ss_cold, sample 16, at -40 C and 1.62 V): the row
  is met with about half of its limit to spare.
- Stretch (80 uV): 5 of 90 searches above it (tt samples 1 and 12,
  ss_cold samples 1 and 16, ff_hot sample 1).
- Hold at two tolerances: the largest difference of a hold between
  reltol 1e-5 and 1e-4 over the 90 searches is 1.3e-5 uV (row
  hold_tolerance, at most 5 uV). No hold came from the transient fallback
  (the bench fails if one does).

Which hold is worst in each search (count over 90):

| Hold | Worst in |
|---|---|
| -40 C, 1.62 V | 28 |
| -40 C, 1.8 V | 1 |
| -40 C, 1.98 V | 16 |
| 27 C, 1.62 V | 2 |
| 27 C, 1.8 V | 4 |
| 85 C, 1.62 V | 8 |
| 85 C, 1.8 V | 1 |
| 85 C, 1.98 V | 30 |

Largest |residual| at each hold over the 30 samples of a corner (uV):

| Corner | -40 C 1.62 | -40 C 1.8 | -40 C 1.98 | 27 C 1.62 | 27 C 1.8 | 27 C 1.98 | 85 C 1.62 | 85 C 1.8 | 85 C 1.98 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 92.3 | 94.6 | 96.7 | 29.0 | 24.2 | 26.4 | 66.1 | 69.7 | 73.5 |
| ss_cold | 97.2 | 92.0 | 87.4 | 34.3 | 27.3 | 28.3 | 91.8 | 94.5 | 95.8 |
| ff_hot | 72.2 | 73.2 | 79.3 | 27.7 | 25.2 | 29.6 | 80.8 | 86.6 | 88.3 |

What the table says: the temperature, not the supply, sets the residual.
At 27 C every sample is within 34 uV (the search's own step and the
neighbour check); the drift from 27 C to either end of the range is 60 to
70 uV at the worst, and the largest residual at one temperature changes by
at most 10 uV across the three supplies. The drift
is the mismatch carried to the output through gm ratios that go with
absolute temperature (design review R6); the low supply no longer matters
since A1/A2's cascode keeps saturation at 1.62 V (L1).

The worst searches: ss_cold sample 16 (code 121, 25.3 uV at 27 C, 97.2 uV
at -40 C and 1.62 V), tt sample 12 (code 87, 24.2 uV, -96.7 uV at -40 C and
1.98 V), ss_cold sample 1 (code 97, 21.8 uV, 95.8 uV at 85 C and 1.98 V).
