# Heitrim

Heitrim is a hard macro on SKY130: a trimmed shunt-current channel for the
battery monitor of a sub-GHz IoT radio SoC. It takes a ground-referenced
shunt voltage of +-200 mV (gain 1, 8 or 64) to a 1-bit stream from a
second-order, double-sampled sigma-delta modulator clocked at 512 kHz
(1.024 Mb/s, OSR 256 over 2 kHz). Its main figure is a residual input offset
of at most 200 uV after one trim at 27 C, held from -40 to 85 C and over
1.62 to 1.98 V.

The whole channel is built on transistors of the kit (every block a SPICE
subcircuit under `design/`, sizes explained beside each device, with an
xschem symbol of the same pins; the top, `heitrim`, an xschem schematic of
those symbols) and converts at every corner of the specification. The trim step is a ratio of
like res_high_po segments (a current made from the reference through
R_REF, dropped across R_T of the same unit segment), and both integrators
are double-sampled, with the loop scaled for the OTAs' range at 1.62 V
(a1 = b1 = 0.25, a2 = 0.25, b2 = 0.125). The core, integ1, is drawn in
Magic by a short script (layout/integ1.tcl): DRC and LVS clean, its MIM
arrays of both branches in one common-centroid array with dummies, and the
channel's benches simulate its extracted netlist.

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

The datasheet (doc/, Heitrim: datasheet) has every row with its limit,
figure, margin, source and run, and the plots. Since the run below, this
stop added the model (sndr 72.18 / 72.11 / 70.26 dB at tt / ss_cold /
ff_hot, clean-clone CI run of commit 3099a6d), the trim logic (logic_bench
0, logic_reset 0; setup 931.36 ns, hold 0.255 ns, 0 route violations, the
same run), the xschem top, integ1's branches balanced after extraction
(settle 110.3 / 144.4 / 96.6 ns extracted, integ1.toml SIGNOFF PASS in the
same run) and the clkgen's repairs (in that run bits_agree 3 and q_overturned 4 at
ff_hot, 0 and 2 at tt, 0 and 0 at ss_cold; agree 0.52 %; both rows open
in signoff/pending). That run's dc bench had not ended in full when this
was written; its decks took 77 to 83 minutes.

Figures from the clean-clone CI run of commit d9cebc7 (`HOME=$(mktemp -d)
CI=true bash .ci/run`, exit 0 after 3982 s), which ran pytest (20 passed),
`signoff run signoff/integ1.toml` (kind analog: SIGNOFF PASS, with DRC,
LVS, extraction, the settle row and the layout fault) and `signoff run
signoff/heitrim.toml` (kind models: SIGNOFF OPEN, every failure on the
pending list). integ1 is drawn: every bench of that run simulated its
extracted netlist (capacitance only); the other blocks are schematics with
junction areas and estimated wire loads. No figure here comes from the
model, which is not built yet.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| dc_typ: DC error at gain 1, -150/0/+150 mV, 384 bits after 64 | at most 1.5 % | 0.52 % (one count) | tt | met (1) |
| dc_all: the same, every corner | at most 3 % | 0.52 % | tt, ss_cold (ff_hot 0.0 %) | met (1) |
| offset: gain 64 before trim, 3 sigma of 30 samples | +-5 mV | -1.79 / +1.76 mV | tt | met |
| residual: one trim at 27 C, held at -40..85 C, 1.62..1.98 V, 30 samples | at most 200 uV | 93.7 uV | ff_hot sample 23 | met; stretch 80 uV missed by 5 of 90 sample-corners |
| noise: 1 Hz to 2 kHz at gain 64, input-referred | at most 4 uV | 2.71 uV | ff_hot | met |
| settle: integ1 to 0.05 % of its step | at most 200 ns | 143.7 ns extracted (tt 109.4, ff_hot 99.0) | ss_cold | met on the extracted layout (2) |
| power: gain 64, modulator running | at most 2.5 mW | 1.57 mW | tt | met |
| phase_margin: every loop, CMFB loops included | at least 45 deg | 53.5 deg | ff_hot | met |
| gain_margin: every loop | at least 10 dB | 12.1 dB | ss_cold | met |
| startup: 10 us and 1 ms ramps, reference late | at most 50 us | 10.9 us | ss_cold | met |
| sndr, agree (model) | 70 dB, 1 % | | | not built (pending) |
| logic_bench, logic_reset, setup_slack, hold_slack, route | | | | built, not yet in a CI run (Heitrim: the trim logic) |
| own: sys_offset (R1) | +-100 uV | 0.40 uV | tt | met |
| own: headroom_source, headroom_floor (R2) | at least 0 | 50.7 mV, 47.5 mV | ss_cold, ff_hot | met |
| own: headroom of A1/A2 tail, cascode, load; A3 load, tail; rest (L10) | at least 0 | 54.7, 109.8, 265.2, 308.7, 221.0, 71.0 mV | worst corner each | met |
| own: gain_drift (L3) | at most 0.1 % | 0.032 % | ss_cold | met |
| own: fold_noise (L4), an estimate from .noise | at most 7 uV | 6.34 uV | ff_hot | met |
| own: kick_settle, hold_tolerance (trim_op at two tolerances, L1) | | 0.0064 %, 1.6e-5 uV | | met |
| own: trim_step_flat (R7), trim_dnl (R8) | 1 %, 0.5 LSB | 0.86 %, 0.48 LSB | ss_cold; tt sample 16 | met |
| own: bias_margin (L9), cmfb_decay (L5) | 50 mV, 0.7 | 71.7 mV, 0.52 | ss_cold, ff_hot | met |
| own: bits_agree (R4, L2), D[1:0] against BS in the dc bench | 0 bits | 309 bits (1 at tt, 0 at ss_cold) | ff_hot | missed (pending) |
| own: q_overturned (L7) | 0 | 4 (2 at tt, 0 at ss_cold) | ff_hot | missed (pending) |
| own: d_pairing, nonoverlap, comparator_time (clkgen_tim) | 1, 5 ns, 10 ns | 1, 9.5 ns, 0.81 ns | | met |
| fault cmfb_cr_quarter (circuit); fault integ1_centroid_typo (layout) | caught | caught (cmfb_decay; LVS) | | met |

(1) Counted from the bit stream BS. D[1:0], counted apart, is held to BS by
the own row bits_agree, open.

(2) The schematic's settle, before integ1 was drawn: 129.6 ns at ss_cold
(clean-clone CI run of commit 5c2d068, with the loop of that time).

CI time: 3982 s in that run (the landing's own CI run took 3898 s), over
the specification's 30 minutes and the 40 minutes that the review (L6)
aimed at. The dc bench is nearly all of it: 3335 to 3562 s per corner,
three corners' nine ngspice processes sharing 8 cores, on the extracted
integ1, with KLU.

Noise of the clocked circuit: ngspice's .noise of the continuous-time front
end only; kT/C noise of the modulator is in no figure here yet.

## Plots

The datasheet's curves, each made by its script in doc/plots/ from a
signoff output folder, its run named in the picture's caption:

- doc/residual.png: the residual after one trim at 27 C, 1.8 V, at each of
  the nine holds (-40/27/85 C, 1.62/1.8/1.98 V), 30 mismatch samples at tt:
  worst 88.7 uV (sample 23), codes 99 to 148.
- doc/trimstep.png: the trim step at every code, 30 mismatch samples at tt
  (trimdnl), with trimstep's steps at codes 0, 128, 255 at -40, 27, 85 C:
  LSB 47.73 to 52.30 uV, worst |DNL| 0.481 LSB (sample 16).
- doc/noise.png: the front end's input-referred noise density at gain 64
  at tt (.noise, continuous time, no kT/C): 2.47 uV from 1 Hz to 2 kHz.
- doc/spectrum.png: the spectrum of BS from the real-number model's worse
  SNDR run at tt (gain 1, 100 mV at 500 Hz, 2^16 bits, Hann, dBFS per bin
  from 10 Hz to 512 kHz, the 2 kHz band marked): SNDR 65.19 dB (direction
  hi), in-band floor near -100 dBFS per bin, the input's image near
  fs/2 - fin; from `signoff sim signoff/heitrim.toml model --corner tt
  --out build/signoff/heitrim` on commit 2343159 with the bench's kept
  bits (5 min 21 s), then `python3 doc/plots/spectrum.py`.

These three came from `make plotruns` (signoff sim of trim_op, trimstep,
trimdnl and noise at tt on 2 cores, 939 s) on commit cfaa926, then `make
plots ONLY="residual trimstep noise"`. The DC transfer's script
(doc/plots/dc_transfer.py, the dc bench's densities against the ideal
line) is tested on a made-up run folder only: the dc bench (about an hour)
was not run for it, so doc/dc_transfer.png is not made yet; `make plots`
after a whole `signoff run` makes all four.

## Commands

The main job, the whole channel on transistors at the typical corner and
its DC transfer at -150, 0 and +150 mV (gain 1, 64 settling bits, then 384
bits counted from BS and from D[1:0]):

    make dc

The top's netlist, `build/xschem/heitrim.spice`, from its schematic
`design/heitrim.sch` (xschem with the kit's xschemrc; each block's symbol
netlists as one instance line of its hand-written subcircuit, so the
netlist is `.subckt heitrim` with the blocks and the estimated wire loads).
Every bench of the whole channel includes it, and `make sim`, `make dc`,
`make test` and `make check` make it first:

    make netlist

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

The trim logic (Heitrim: the trim logic, doc/): `make logic` runs its
bench around the channel and its reset test, `make flow` the kit's stock
ORFS flow on it at slow and fast (about 3 minutes).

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
- ngspice (with the kit under `$PDK_ROOT`), xschem (the top's netlist; it
  needs `$HOME/.xschem`, which `make netlist` makes), Magic (integ1's
  layout), Icarus Verilog (the model and the trim logic's benches), Yosys,
  OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` (the trim logic's
  flow), Python 3 with pytest, numpy and matplotlib, make.

## Layout of the repository

```
design/    one block a file (SPICE subcircuits), each block's xschem symbol,
           the top's xschem schematic (heitrim.sch)
layout/    integ1's Magic script, its Makefile, the layout picture's script
benches/   plain ngspice decks and the command benches (dc, trim_op, stability)
rtl/       the trim controller (SystemVerilog)
tb/        its bench (around the model) and its reset test
model/     the real-number SystemVerilog model of the channel, one module a block
flow/      its ORFS configuration, constraints and script
measure/   the dc bench's bit count, DC error and decision counts; the SNDR; the netlist
           comparison of the top against the hand-written top it replaced
           (product code, tested)
tests/     unit tests; tests/cases the project's own test inputs; tests/faults the planted faults
signoff/   heitrim.toml, integ1.toml, the locked limits' copy, pending
crossings/ the crossings' configuration (outside CI)
doc/       the datasheet, blocks, the model, the review table, design failures,
           the residual hold by hold,
           the datasheet's plots and their scripts (doc/plots/),
           the crossings, integ1's layout, the second review's cases, the trim logic
```
