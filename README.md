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

Blocks and their ports: docs/blocks.md. Leaf cells: `bias`,
`level_shifter`, `opamp2s`, `integ1` (with `ota_fc` and its SC CMFB),
`integ2`, `comparator`, `clkgen`; parents `pgia` and the top `heitrim`.

## Results

RESULTS_TABLE

## Commands

The main job, the whole channel on transistors at the typical corner and
its DC transfer at -150, 0 and +150 mV (gain 1, 64 settling bits, then 384
bits counted from BS and from D[1:0]):

    make dc

The tests (the project's own tests, then `signoff run` on each
configuration in signoff/):

    make check

`.ci/run` installs what the project uses and runs `make check`.

## Tools

- `signoff`, the machine's sign-off command, is a tool that the project
  needs: it runs every bench at the corners of the locked limits, with the
  mismatch samples, and holds each figure to the specification. Its last
  line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN
  means that all that failed stands in `signoff/pending`.
- ngspice (with the kit under `$PDK_ROOT`), Python 3 with pytest, make.

## Layout of the repository

```
design/    one block a file (SPICE subcircuits)
benches/   plain ngspice decks and the command benches (dc, trim_op, stability)
measure/   the dc bench's bit count and DC error (product code, tested)
tests/     unit tests; tests/cases holds the project's own test inputs
signoff/   heitrim.toml, the locked limits' copy, pending
docs/      blocks, the review table, design failures
doc/       the second review's cases
```
