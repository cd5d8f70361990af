# Heitrim: the project's review table

Each serious finding of the design review of the plan (R1 to R11, in the
review's own words in the shared design review) and what answers it here:
the bench or run that shows it, or what is still open and why. Figures name
the run that made them; `signoff sim` runs are
`signoff sim signoff/heitrim.toml BENCH --corner C` from the project's root,
and "CI run" is `signoff run signoff/heitrim.toml` as `.ci/run` calls it
(its table is in the README). The figures below are from that run, made
before this submission.

| # | Finding | Answered by | Status |
|---|---|---|---|
| R1 | Followers carried unequal currents at every code | Each side has its own 255-unit array; side N fixed at 128 (design/level_shifter.spice). Bench `sysoffset`, own row `sys_offset` (at most 100 uV, every corner) | met: 0.40 uV worst (tt) |
| R2 | The level shifter's window closed at the crossings | I_B enters at the source, R_T carries only trim current, lvt followers and A1/A2 pairs. Bench `headroom`: INP at +-250 mV with INN at -50, 0, +50 mV (second review, case 1); own rows `headroom_source`, `headroom_floor` | met: 50.7 mV (source, ss_cold), 48.3 mV (floor, ff_hot); degeneration is 0.25 V, not the plan's 0.4 V, which the window does not allow |
| R3 | A1/A2's common-mode loop unstable at gains 8 and 64 | 4 pF from each A1/A2 output to its inverting input. Stability body for pgia breaks both loops together and prints CM and DM margins at gains 1, 8, 64, and A3 | met: worst 54.3 deg (ff_hot), 12.1 dB (ss_cold) over all loops |
| R4 | D[1:0] registered on the deciding edge | clkgen catches each bit on the phase that follows its decision and moves a_k and b_k together (second review, case 2). The dc bench counts from BS and from D[1:0]; own rows `bits_agree` (no bit differs) and `d_pairing` (clkgen_tim, known pattern) | clkgen_tim: met at every corner. dc bench: D[1:0] still differs from BS (287 of 1152 bits at tt, with its 20 ns step): open, in signoff/pending |
| R5 | SNDR budget left out terms | The noise bench prints the gain-1 noise at OUT in 2 kHz (`vn_out1_uv`) and up to 100 MHz (`vn_out1_wide_uv`, for the sampling's folding: second review, case 3). The model that prints each noise term and the SNDR is not built | open: the model is later work (signoff/pending: `model`) |
| R6 | The residual's drift line was too small | trim_op prints the residual at each of the nine holds (a note line names its temperature and supply) and the worst | printed; the residual is met at tt (187 uV) and missed at ss_cold (455 uV) and ff_hot (426 uV): open, in signoff/pending |
| R7 | Trim step not flat with temperature | R_REF is 40 segments of R_T's unit (design/bias.spice). Bench `trimstep`, own row `trim_step_flat` (at most 1 % over -40..85 C) | met: 0.86 % worst (ss_cold) |
| R8 | Trim DAC's DNL and the search's last step | Long strong-inversion units, one instance per bit with mult; bench `trimdnl` over 30 samples, own row `trim_dnl`; trim_op ends with a neighbour check | met: 0.455 LSB worst of 30 samples (tt); the trim logic's search is later work |
| R9 | Production search could end two steps off | The trim logic (summed counts, neighbour check, tie rule) is not built | open: signoff/pending `trim_logic` |
| R10 | Bias could stay off if the reference came late | The V-to-I's op-amp runs on a beta multiplier with an always-armed start-up. Bench `startup`: 10 us and 1 ms ramps, reference with the supply and 100 us late | met: 10.8 us worst (ss_cold) |
| R11 | CI's time did not add up | The dc bench runs its three inputs as three ngspice processes of one thread; `.ci/run` prints its own time; the README gives the dc bench's time with its run | the dc bench took 1292 s alone at tt and 2849 s in the whole run (README); CI prints its time |

## The smaller points

- SC CMFB loop: its operating point comes from a clocked transient (the
  stability body for integ).
- One count of the 384-bit window is 0.52 % of the span (tests/test_bits.py
  holds it); the model's comparison is later work.
- integ1's feedback factor with Cdac on the summing node: see the settle
  bench and integ1's header.
- The noise row is judged at every corner, ff_hot included.
