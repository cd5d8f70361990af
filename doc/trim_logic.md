# Heitrim: the trim logic

The production trim search (design review R9; architecture, "Model and
logic"): `rtl/trim_ctrl.sv`, one synthesisable SystemVerilog module, its
bench and reset test under `tb/`, and its run through the kit's stock
OpenROAD flow under `flow/`.

## Pins

| Pin | Dir | Purpose |
|---|---|---|
| `clk` | in | CLK, 512 kHz, the channel's own clock |
| `rst_n` | in | RST_N, the logic's reset: asynchronous, active low; its release is synchronised to CLK by two flip-flops |
| `tmode` | in | TMODE, tester mode, high = trim. Asynchronous, taken through two flip-flops; its rise starts one search, its fall ends tester mode (and aborts a search not done) |
| `trim_u[7:0]`, `g_u[1:0]`, `short_u`, `rstn_u` | in | the user's TRIM, G, SHORT and RSTN, passed straight through outside tester mode |
| `bs` | in | the channel's BS |
| `trim_o[7:0]`, `g_o[1:0]`, `short_o`, `rstn_o` | out | TRIM, G, SHORT and RSTN to the channel |
| `done` | out | DONE: high once a search has ended, until the next search or RST_N; low after an aborted search |
| `code[7:0]` | out | CODE: the kept bits while the search runs, the final code once DONE is high; held after tester mode ends |

In tester mode the block forces G = 2'b10 (gain 64) and SHORT = 1, and
drives TRIM and RSTN itself. Outside it, TRIM, G, SHORT and RSTN are the
user's pins, through one multiplexer each.

## Clocking

Every register runs on CLK's rising edge except one, `bs_n`, which samples
BS on the falling edge. The channel's comparator decides in the
non-overlap gap after each CLK edge (clkgen: LATCH rises once the old phase
is off), so BS changes some gates after each edge and holds for the rest of
the half period. Each edge therefore samples the bit decided at the edge
before it, settled for almost half a period: `bs_n` at the fall takes the
bit decided at the last rise, and the rising edge takes BS itself, the bit
decided at the last fall. Each rising edge adds both, two bits a period.
`flow/constraint.sdc` holds BS to that window: launched by both edges,
settled within 40 ns, changing no sooner than 1 ns after an edge.

D[1:0], which holds a pair for a whole period from CLK's rise, would give a
wider window when sampled at the fall; the block counts BS because D[1:0]
is not yet held to BS in the whole channel (own row bits_agree, open).

## The search

1. Bit by bit, from TRIM[7] down to TRIM[0]: the trial code is the kept
   bits with bit k set. RSTN goes low for 2 periods (the integrators and
   the latch cleared, with the new code on TRIM), 32 periods (64 bits) are
   waited out, then the ones of BS are counted over n x 256 bits: n = 1 for
   bits 7 to 3, n = 4 for bits 2 to 0 (four 256-bit counts back to back
   from one reset, summed). A higher TRIM adds positive offset at the input
   (50 uV a step; the level shifter's LSP - LSN rises with the code) and
   more ones mean a more positive input, so the bit is cleared when the
   count is over half (ones > n x 128: the trial code is too high) and kept
   otherwise.
2. Neighbour check: the code, code - 1 and code + 1 (those within 0..255),
   in that order, each counted over 4 x 256 bits after its own reset and
   settling. The one whose count is nearest half (least |ones - 512|) wins.
3. DONE rises; TRIM stays at the final code, the channel running at gain 64
   with its inputs shorted, until TMODE falls.

Why the last bits are summed: one 256-bit count is about 49 uV at gain 64
(2 x 6.25 mV / 256), and its error from the loop's state at the window's
ends is about two counts, so a 256-bit decision on the 50 and 100 uV bits
is close to a coin toss (design review R9). Four counts from one reset,
back to back, carry the same end-state error once over 1024 bits: about
12 uV a count. Counts that each began from a reset would not help: with
the same start they repeat the same error.

Tie rules:
- A bit's count of exactly half keeps the bit: the trial code is then the
  one nearest zero, and the lower bits can still only add to it.
- In the neighbour check a later code replaces the best only when it is
  strictly nearer half: a tie keeps the search's own code, and code - 1
  wins a tie with code + 1.

## How long a trim takes

A coarse bit takes 1 + 2 + 32 + 128 = 163 periods (the decision, RSTN low,
settling, the count); a fine bit or a neighbour 1 + 2 + 32 + 512 = 547. The
search: 5 x 163 + 3 x 547 + 3 x 547 = 4097 periods, plus 3 for TMODE's
synchroniser and the start: 4100 periods, 8200 bits, 8.01 ms at 512 kHz.
At a code of 0 or 255 one neighbour is left out: 3553 periods, 6.94 ms.
The bench measures the same (below: 4099 to 4100 periods mid-range, 3552
to 3553 at the ends, from TMODE's rise to DONE).

## Which offset it zeroes

The tester trim zeroes the whole channel's offset as its bit stream sees
it, input-referred at gain 64: the level shifter's and the PGIA's, and
integ1's and the rest of the modulator's too, divided by the gain ahead of
them. The specification's residual row judges the front end alone, on its
operating point (trim_op), so the two differ by the modulator's own
offset, referred to the input (at gain 64, integ1's offset divided by 64).

## The bench (`tb/`)

`tb/tb_trim.sv` runs the search around the channel named in `tb/channel.f`
(one line) for 23 input-referred offsets: 0 and +-25 uV (half a step: the
tie rules), +50 and -100 uV, +0.333, -0.777, +1.234, -2.468, +3.1,
-3.125, +4.4 and -5.05 mV, +-6.30 mV (just inside the range), +-6.35 mV
(its ends, 127 steps), +-6.40 and +-6.45 mV (just beyond), and +-7 mV.
For each it finds the channel's own optimum outside tester mode: the
controller passes the bench's TRIM, G = 64, SHORT and RSTN through, and
the bench measures the residual of a code over 8192 bits from a reset,
starting at the code that the offset and the nominal step give and walking
while the residual falls. A case passes when the search's code is within
one code of that optimum; G and SHORT forced through the search, DONE in
time, CODE equal to TRIM at DONE and the pass-through of all four pins
are checked too. It prints a line a case and `failures = N`.

`tb/tb_reset.sv` (Icarus) holds RST_N low from time 0 with CLK running
and every input known, releases it, and reads every output bit 20 ns after
time 0 and 5 ns after each edge of CLK: with TMODE low, with TMODE high
through the reset (the search then starts from the release), and with a
second reset in the middle of a search. `tb/logic.sh` runs it twice: on the
RTL, and on the netlist that Yosys maps to the kit's sky130_fd_sc_hd cells
(the kit's functional cell models with unit delays; the mapped netlist
before placement, made by the bench itself). It prints `reset_x = N`, the
output bits read X or Z in both runs together. Checked once, outside the bench: with
CODE's reset left out of the RTL, both runs read 1128 X bits.

`tb/logic.sh` runs the search bench and both reset runs (signoff's command
bench `logic`). The channel is named by the one line of `tb/channel.f`
that is not a comment.

## The flow (`flow/`)

`flow/run.sh` runs ORFS (`$FLOW_HOME`, sky130hd, `flow/config.mk`) to
`make finish` with CORNERS = slow fast: slow is sky130_fd_sc_hd's
ss, -40 C, 1.60 V view (the specification's ss_cold; no 1.62 V view
exists), fast its ff, -40 C, 1.95 V view (the fastest inside the
specification's range: the hold corner). The SDC derates every delay by
5 % (late x 1.05, early x 0.95). OpenSTA then reads the routed netlist
with OpenRCX's parasitics, one corner at a time, and prints the worst
setup and hold slack over both; the detailed router's last violation count
gives `route_violations`. Left out: `make lvs`, which fails as installed,
and the flow's KLayout DRC.

## Runs

Run A, `signoff sim signoff/heitrim.toml logic --corner tt` on commit
0b23139, against a stand-in channel of that commit (tb/standin_model.sv, a second-order
loop with the offset and the trim, no noise; not the model): failures = 0
of 23 cases, 20 at the optimum itself and 3 one code off at ties of half a
step; worst |residual| at the search's code within +-6.35 mV 25.9 uV;
reset_x = 0 (0 of 10750 reads on the RTL, 0 of 10750 on the 462-cell
mapped netlist). Beyond the range the code stays at its end: +-6.45 mV
leave 50 and 100 uV, +-7 mV 600 and 650 uV.

Run B, the same command on a copy of commit 0b23139 with the model's files
(model/, the model's working tree as it stood at 19:30 UTC on the day of
this commit, not yet committed on its branch) and tb/channel.f's line
switched to the model: failures = 0, 21 of 23 at the optimum itself, worst
|residual| at the code within +-6.35 mV 25.9 uV (at -0.025 mV and -3.125
mV: ties of half a step); reset_x = 0. The model ran with its own
defaults: noise on, seed 1. The trim's direction, checked against the model: its
own optimum for +1.234 mV is code 103 and for -2.468 mV code 177 (a
positive offset is cancelled by a lower code), so a higher TRIM adds
positive offset at the input, as the search assumes. The same compiled bench run outside signoff (`vvp` with
a plusarg) gave failures = 0 with `+seed=7`, with `+noise_off`, with
`+cmp_vos_mv=20` (comparator offset 20 mV; worst in-range residual
27.5 uV) and with `+trim_step_uv=45` (a 45 uV step: the range is then
+-5.7 mV, so the +-6.3 and +-6.35 mV cases end at the range's end, as their
optimum does).

Run D, `signoff sim signoff/heitrim.toml logic --corner tt` on commit
c5abd72, where tb/channel.f names the model (model/heitrim_model.sv) and
the stand-in is gone: failures = 0, reset_x = 0.

Run C, `signoff sim signoff/heitrim.toml flow --corner tt` on the files
of commit a7be765 (HOLD_SLACK_MARGIN 0.25 ns): ORFS 181 s; 548 cells after
synthesis (5050 um^2), die 122 x 122 um at 35 % utilisation; setup slack
931.36 ns at slow (934.92 at fast), hold slack 1.1455 ns at slow and
0.2550 ns at fast: setup_slack_ns = 931.3556, hold_slack_ns = 0.255,
route_violations = 0 (the router's last count and its report both 0).
The worst hold path is a register's own loop (trial[4]) at the fast
corner; the flow added 159 delay cells for hold, most on the user's pins
and TMODE, whose least input delay is 0. An earlier run with a margin of
0.1 ns (commit 32b57e2) left 0.0974 ns, on BS into `bs_n` at the fast
corner against the SDC's 1 ns floor of CLK to BS; without the derate that
run's fast hold slack read 0.1153 ns (the derate is applied).

Run D, the planted fault (tests/faults/trim_keep_sign.patch, [[fault]]
trim_keep_sign: the keep test written ones >= half), applied to a copy of
commit 0b23139 and run with `signoff sim signoff/heitrim.toml logic
--corner tt`: failures = 23 (every case MISS; at 0 mV the search ends at
code 255, where the optimum is 128), reset_x = 0; row logic_bench missed.
The same patch on run B's copy (the model): failures = 23.
