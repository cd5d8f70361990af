# Heitrim

Heitrim is a hard macro on SKY130: a trimmed shunt-current channel for the
battery monitor of a sub-GHz IoT radio SoC. It takes a ground-referenced
shunt voltage of +-200 mV (gain 1, 8 or 64) to a 1-bit stream from a
second-order, double-sampled sigma-delta modulator clocked at 512 kHz
(1.024 Mb/s, OSR 256 over 2 kHz). Its main figure is a residual input offset
of at most 200 uV after one trim at 27 C, held from -40 to 85 C and over
1.62 to 1.98 V.

The whole channel is built on transistors of the kit (every block a SPICE
subcircuit under `design/`, sizes explained beside each device) and
converts at the typical corner. The trim step is a ratio of like
res_high_po segments (a current made from the reference through R_REF,
dropped across R_T of the same unit segment), and both integrators are
double-sampled.

## Block diagram

```
            VREFP VREFN VCM (bench)          CLK 512 kHz (bench)
               |     |    |                        |
            +--v-----v--+ |                  +-----v------+
            |   bias    | |                  |   clkgen   |-- P1 P2 P1E P2E LATCH
            | V-to-I on | |                  | (phases,   |   DAC drivers, RST,
            | res_high_po |                  |  bits, gain)|   S1 S8 S64
            +--+--+--+--+ |                  +------------+
   IB_LS  IU_REF  IB_A*  IB_OTA*
      |     |        |       |
INP --+-> level_shifter --LSP--> pgia (A1 A2 A3) --OUT--> integ1 --X1--> integ2 --X2--> comparator --> Q
INN --+-> (PMOS SF, trim) -LSN->  gain 1/8/64  --VCM-->   (DS)         (DS)            + SR latch
      ^ SHORT        ^ TRIM[7:0]      ^ G[1:0]               ^---------- DAC (VREFP/VREFN) <--- Q
                                                            BS, D[1:0] <-- clkgen <--------------- Q
```

Blocks and their ports: "Heitrim: blocks and their ports" (doc/). Leaf cells: `bias`,
`level_shifter`, `opamp2s`, `integ1` (with `ota_fc` and its SC CMFB),
`integ2`, `comparator`, `clkgen`; parents `pgia` and the top `heitrim`.

## Results

Figures from the clean-clone CI run (`bash .ci/run` on commit 5c2d068,
which ran `signoff run signoff/heitrim.toml` whole, kind models: 2822 s,
verdict SIGNOFF OPEN), on the schematic (no block is drawn yet); the table
is signoff's own (build/signoff/heitrim/spec/table.md), trimmed to its
columns. "Schematic" means the blocks' SPICE netlists with junction areas
and estimated wire loads; no figure here comes from the model or an
extracted layout. Later commits change only comments, the configuration's
row descriptions and documents.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| dc_typ: DC error at gain 1, -150/0/+150 mV, 384 bits after 64 | at most 1.5 % | 0.52 % (one count) | tt | met on the schematic (1) |
| dc_all: the same, every corner | at most 3 % | 0.52 % | tt, ss_cold, ff_hot | met on the schematic (1) |
| offset: at gain 64 before trim, mean +- 3 sigma of 30 samples | +-5 mV | -2.28 / +2.19 mV | tt | met on the schematic |
| residual: after one trim at 27 C, held at -40..85 C, 1.62..1.98 V | at most 200 uV | 455 uV | ss_cold sample 20 | missed (187 uV worst at tt; pending) |
| noise: 1 Hz to 2 kHz at gain 64, input-referred | at most 4 uV | 2.82 uV | ff_hot | met on the schematic |
| settle: integ1 to 0.05 % of its step | at most 200 ns | 129.6 ns | ss_cold | met on the schematic |
| power: gain 64, modulator running | at most 2.5 mW | 1.49 mW | tt | met on the schematic |
| phase_margin: every loop | at least 45 deg | 54.3 deg | ff_hot | met on the schematic |
| gain_margin: every loop | at least 10 dB | 12.1 dB | ss_cold | met on the schematic |
| startup: 10 us and 1 ms ramps, reference late | at most 50 us | 10.8 us | ss_cold | met on the schematic |
| sndr, agree (model) | 70 dB, 1 % | | | not built (pending) |
| logic_bench, logic_reset, setup_slack, hold_slack, route | | | | not built (pending) |
| own: sys_offset (R1) | +-100 uV | 0.40 uV | tt | met on the schematic |
| own: headroom_source, headroom_floor (R2) | at least 0 | 50.7 mV, 48.3 mV | ss_cold, ff_hot | met on the schematic |
| own: trim_step_flat (R7) | at most 1 % | 0.86 % | ss_cold | met on the schematic |
| own: trim_dnl (R8) | at most 0.5 LSB | 0.455 LSB | tt sample 7 | met on the schematic |
| own: bits_agree (R4), D[1:0] against BS in the dc bench | 0 bits | 554 bits (287 at tt) | ff_hot | missed (pending) |
| own: d_pairing, nonoverlap, comparator_time (clkgen_tim) | 1, 5 ns, 10 ns | 1, 9.5 ns, 0.81 ns | ff_hot, ss_cold | met on the schematic |

(1) Counted from the bit stream BS, the channel's 1-bit stream: the
densities were 0.3125, 0.5026 and 0.6849 at tt and ff_hot, and 0.3125,
0.5000 and 0.6849 at ss_cold (-150, 0, +150 mV; the dc bench's logs in
that run), one count of 384 off at most. D[1:0], counted apart, is held
to BS by the own row bits_agree, open.

The dc bench's time (design review R11): one typical run, its three inputs
as three ngspice processes of one thread, took 1292 s (about 22 minutes)
alone on the machine (`signoff sim signoff/heitrim.toml dc --corner tt`,
Gear integration, with an earlier clkgen), and 2649 to 2818 s in the CI
run, where the three corners' nine processes and the other benches shared
8 cores. The whole CI run took 2822 s (it prints its own time), over the
30 minutes that CI aims at; the dc bench is nearly all of it.

Noise of the clocked circuit: ngspice's .noise of the continuous-time
front end only; the modulator's kT/C noise is not in any figure yet (the
model will add it, as an estimate).

## Commands

The main job, the whole channel on transistors at the typical corner and
its DC transfer at -150, 0 and +150 mV (gain 1, 64 settling bits, then 384
bits counted from BS and from D[1:0]):

    make dc

The real-number model (model/, Heitrim: the real-number model in doc/):
its parameters measured at a corner by block runs, then its SNDR at gain 1
with 0.1 % branch mismatch both ways (about 5 minutes a corner):

    make sim B=model C=tt

integ1's layout, drawn by its Magic script (GDS under build/, never
committed):

    make layout

The tests (the project's own tests, then integ1's layout, then `signoff
run` on each configuration in signoff/: integ1.toml, kind analog, with
DRC, LVS and settling on the extracted netlist; heitrim.toml, kind models,
the whole channel with integ1 extracted):

    make check

`.ci/run` installs what the project uses and runs `make check`.

Outside CI: `make crossings` (each block's shortest bench at the crossings
of the specification's ranges, recorded in Heitrim: the crossings) and
`make dcrec C=corner` (after `make sim B=dc C=corner`, a 20 us record of
the whole channel at a 20 ps step compared bit for bit with the dc bench's
run).

## Tools

- `signoff`, the machine's sign-off command, is a tool that the project
  needs: it runs every bench at the corners of the locked limits, with the
  mismatch samples, and holds each figure to the specification. Its last
  line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN
  means that all that failed stands in `signoff/pending`.
- ngspice (with the kit under `$PDK_ROOT`), Magic (integ1's layout), Python
  3 with pytest, make.

## Layout of the repository

```
design/    one block a file (SPICE subcircuits)
layout/    integ1's Magic script, its Makefile, the layout picture's script
benches/   plain ngspice decks and the command benches (dc, trim_op, stability)
measure/   the dc bench's bit count, DC error and decision counts (product code, tested)
tests/     unit tests; tests/cases the project's own test inputs; tests/faults the planted faults
signoff/   heitrim.toml, integ1.toml, the locked limits' copy, pending
crossings/ the crossings' configuration (outside CI)
doc/       blocks, the review table, design failures, the residual hold by hold,
           the crossings, integ1's layout, the second review's cases
```
