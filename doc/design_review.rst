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
(``headroom_source``, ``headroom_floor``): in the whole sign-off run the
current source keeps 50.7 mV over its Vdsat at ss_cold and the output
48.3 mV over the floor at ff_hot, the worst of the three corners; at the
plan's crossing, ff and 85 C at 1.62 V, the floor margin was 47.5 mV
(``signoff sim`` of ``headroom`` at ff_hot with ``--at vdd=1.62``, run while
building the level shifter). About 50 mV is left at each end.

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
its three 384-bit records (row ``bits_agree``): ``d_pairing`` is met at tt, ss_cold
and ff_hot in the whole sign-off run. In the whole-channel dc bench, D[1:0]
still disagrees with BS (287 of 1152 bits at tt, with that bench's 20 ns
largest step, against clkgen_tim's 0.2 ns); that row is open and listed.

Status when this review was written: fixed in clkgen; the whole-channel
comparison open and listed (signoff/pending: ``bits_agree``). Answered
since: bits_agree 0 at every corner in the clean-clone CI run of commit
81a93e2 (output registers on the phases, C2MOS strobed registers, and the
dc bench's CLK edges guarded; Design failures, the modulator's
decisions); no longer in the pending list.

3. SNDR budget without the amplifier noise that sampling folds
---------------------------------------------------------------

Held, and worse than the case estimated. The noise bench now prints the
gain-1 noise at OUT up to 100 MHz (``vn_out1_wide_uv``) beside the 2 kHz
figure (``vn_out1_uv``): 342.8 uV rms at tt, 374.6 uV at ff_hot
and 308.1 uV at ss_cold, against 4.19, 4.60 and 3.83 uV within 2 kHz (the
noise bench in the whole sign-off run). If that noise is white once folded
into 0 to fs/2 (512 kHz), the 2 kHz band holds a 1/256 share of its power:
about 21.4 uV rms at tt and 23.4 uV at
ff_hot, so this term alone allows about 70.4 dB and 69.6 dB against a
-6 dBFS sine (70.7 mV rms), at the sndr row's 70 dB before quantisation,
kT/C and branch mismatch are added (an estimate: it takes the folded noise
as white). A3's wide noise bandwidth, or a band limit at OUT, is where the
fix lies. The model, which is to fold this noise and from which the
sndr row is judged, is not built yet; the rule is in its pending row.

Status when this review was written: open, and listed (signoff/pending:
``model``). Answered since: OUT is band-limited (review L4, own row
``fold_noise``, 6.33 uV worst at ff_hot) and the model folds that noise
into the sndr row (70.77 dB worst, ff_hot), both in the clean-clone CI
run of commit 81a93e2; no longer in the pending list.
