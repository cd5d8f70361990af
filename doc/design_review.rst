Second review of the plan: the cases that held
===============================================

Three cases were found by reading the plan and the specification (a second
review, filed as an issue). Each was answered by the shortest run that shows
it; this page says, briefly, what held and what was done. Figures name the
run that made them: ``signoff run signoff/heitrim.toml`` is the whole
sign-off run (its table is in the README), ``signoff sim`` runs one bench.

1. Level-shifter headroom with INN at +-50 mV
----------------------------------------------

Held. With INN at +-50 mV, INP reaches +-250 mV, which the plan's headroom
budget (+-200 mV) left out, and the residual budget's 0.4 V of degeneration
does not fit the window at the crossings. The level shifter uses one
degeneration figure, 0.25 V, and an lvt follower chosen against the
+-250 mV window; the ``headroom`` bench runs INP at -250..+250 mV with INN
at -50, 0 and +50 mV and prints the current source's margin and the
output's margin over A1/A2's input floor. Both are project rows
(``headroom_source``, ``headroom_floor``): HEADROOM_FIGURES

Status: fixed.

2. D[1:0] pairing bits from different periods
----------------------------------------------

Held for the plan's wording: moving each bit to D on the next rising edge
would present the first-half bit of one period with the second-half bit of
the period before. clkgen catches the first-half bit a_k in RA, copies it
to RA2 at the strobe that catches b_k, and moves RA2 and RB to D0 and D1 on
the following rising edge, so D presents a_k and b_k of one period, D0
first. ``clkgen_tim`` toggles D0 and D1 every period and holds them to BS
(row ``d_pairing``), and the dc bench compares D with BS bit by bit over
its three 384-bit records (row ``bits_agree``): DPAIR_FIGURES

Status: fixed.

3. SNDR budget without the amplifier noise that sampling folds
---------------------------------------------------------------

Held, and worse than the case estimated. The noise bench now prints the
gain-1 noise at OUT up to 100 MHz (``vn_out1_wide_uv``) beside the 2 kHz
figure (``vn_out1_uv``): NOISE_FIGURES If that noise is white once folded
into 0 to fs/2 (512 kHz), the 2 kHz band holds a 1/256 share of its power:
FOLD_ESTIMATE The model, which is to fold this noise and from which the
sndr row is judged, is not built yet; the rule is in its pending row.

Status: still open, and listed (signoff/pending: ``model``).
