# Heitrim: datasheet

Heitrim is a hard macro on SKY130 (sky130_fd_pr 1.8 V devices, MIM
capacitors, res_high_po): a trimmed shunt-current channel for the battery
monitor of a sub-GHz IoT radio SoC. It senses a low-side shunt by Kelvin
pins, amplifies by 1, 8 or 64, and converts in a second-order,
double-sampled switched-capacitor sigma-delta modulator to a 1-bit stream
at 1.024 Mb/s (CLK 512 kHz, both halves of each period make a bit; OSR 256
over 2 kHz). Its main figure is the residual input offset after one trim
at 27 C, held from -40 to 85 C and from 1.62 to 1.98 V. A production trim
search in logic (the tester mode) sets the 8-bit trim code from the bit
stream itself.

Every figure below says where it comes from (the model, the schematic, or
integ1's extracted layout) and names its run. "Schematic" means the
blocks' hand-written SPICE netlists with junction areas and estimated
wire loads; integ1 is drawn (layout/integ1.tcl), and the channel's benches
simulate its netlist extracted from the layout (capacitance only).

## Block diagram

```
INP --> level shifter --LSP/LSN--> PGIA (A1, A2, A3) --OUT--> integ1 --> integ2 --> comparator --> Q
INN --> (PMOS followers,           gain 1 / 8 / 64              (DS)       (DS)     + SR latch
         8-bit trim)                                             ^--- DAC (VREFP - VREFN) <--- Q
bias (V-to-I on res_high_po) feeds every block; clkgen makes the phases, the DAC drivers, BS and D[1:0]
```

## Pins

| Pin | Dir | Level | Purpose |
|---|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V, 0 V | analog |
| VDDD, VSSD | supply | as VDDA | clocks, switch drivers, latches |
| INP, INN | in | INN at VSSA +-50 mV; INP - INN = +-200 mV at gain 1 (+-25 mV at 8, +-3.125 mV at 64) | Kelvin sense of a low-side shunt |
| VREFP, VREFN | in | 1.1 V, 0.7 V | DAC levels; (VREFP - VREFN) / R_REF makes every bias and trim current |
| VCM | in | 0.9 V | common mode of the PGIA's output and the modulator |
| CLK | in | 512 kHz, CMOS | both halves of each period make a bit |
| RSTN | in | CMOS, low = reset | clears the integrators and the latch |
| G[1:0] | in | 00 = 1, 01 = 8, 10 and 11 = 64 | gain |
| TRIM[7:0] | in | offset binary, 128 = no correction | about 50 uV a step at the input |
| SHORT | in | CMOS, high = inputs shorted | ties the level shifter's two gates to INN for trim |
| BS | out | CMOS | the bit of each half period |
| D[1:0] | out | CMOS | the two bits of the previous period (D[0] first), from a non-overlap gap after CLK's rising edge (about 10 ns at tt), one period of latency |

Full scale: V_REF_IN = (VREFP - VREFN) Cdac / Cs / G = 0.4 V at gain 1
(integ1: Cs = Cdac = 2 pF, Ci = 8 pF), so +-200 mV at gain 1 is half the
reference, and the ones-density runs 0.25 to 0.75 over the input range.

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDDA = VDDD | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Process corners signed off | tt at 1.8 V, 27 C; ss at 1.62 V, -40 C; ff at 1.98 V, 85 C; 30 mismatch samples where matching matters; the crossings outside CI (Heitrim: the crossings) |
| Clock | 512 kHz |
| Reference | VREFP 1.1 V, VREFN 0.7 V, VCM 0.9 V, each through the bench's 100 ohm |

## Trim

The trim step is a ratio of like res_high_po segments: a unit current
I_U = (VREFP - VREFN) / (200 R_REF), made from the reference through R_REF,
dropped across R_T of the same unit segment, about 50 uV at the input, flat
with temperature. The production search (rtl/trim_ctrl.sv; Heitrim: the
trim logic) runs in tester mode (pin TMODE): it forces gain 64 and SHORT,
and finds the code bit by bit from the ones of BS (256-bit counts, the last
three bits on four counts summed, then a check of the neighbouring codes),
in about 8 ms at 512 kHz. It zeroes the whole channel's offset at 27 C,
integ1's included; the residual row below judges the front end on its
operating point, with the code chosen at 27 C and 1.8 V by a search on the
operating point.

## Characteristics

Two runs give these figures. Run A: the clean-clone CI run of commit
d9cebc7 (every transistor row, integ1 extracted, before this stop's clkgen
and layout changes). Run B: the clean-clone CI run of commit 3099a6d, of
which the figures below had been read when this page was written (integ1
on its redrawn layout; the model, the trim logic and its flow); its dc
bench's decks had ended (77 to 83 minutes), its model runs had not. Run C: `signoff sim signoff/heitrim.toml dc
--corner ff_hot` on commit c5abd72 (this stop's clkgen). The table that
doc/plots/datasheet_table.py makes from a whole run's values replaces this
one once a run has ended in full.

| Row | Limit | tt | Worst (where) | Margin | From | Run |
|---|---|---|---|---|---|---|
| dc_typ: DC error at gain 1, -150/0/+150 mV | at most 1.5 % | 0.52 % | 0.52 % (tt) | 0.98 % | schematic, integ1 extracted | A |
| dc_all: the same, every corner | at most 3 % | 0.52 % | 0.52 % (tt, ss_cold); ff_hot 0.0 % in run C | 2.48 % | schematic, integ1 extracted | A, C |
| offset: gain 64 before trim, 3 sigma of 30 samples | +-5 mV | -1.79 / +1.76 mV | the same (tt) | 3.21 mV | schematic | A |
| residual: one trim at 27 C, held at -40..85 C, 1.62..1.98 V, 30 samples | at most 200 uV | 88.7 uV | 93.7 uV (ff_hot sample 23) | 106 uV | schematic | A (tt: make plotruns on commit cfaa926) |
| residual stretch | 80 uV | | 93.7 uV | -13.7 uV | schematic | A: missed (stretch, gates nothing) |
| noise: 1 Hz to 2 kHz, gain 64, input-referred | at most 4 uV | 2.47 uV | 2.71 uV (ff_hot) | 1.29 uV | schematic (.noise) | A |
| settle: integ1 to 0.05 % | at most 200 ns | 110.3 ns | 144.4 ns (ss_cold) | 55.6 ns | extracted layout | B (integ1.toml) |
| sndr: gain 1, -6 dBFS, 500 Hz, 0.1 % branch mismatch, worse direction | at least 70 dB | 72.18 dB | 70.26 dB (ff_hot); ss_cold 72.11 | 0.26 dB | model, parameters from block runs, integ1 extracted | B |
| sndr stretch | 76 dB | | 70.26 dB | -5.7 dB | model | B: missed (stretch, gates nothing) |
| agree: model against transistors, three DC inputs | at most 1 % | 0.52 % (hook alone) | 0.52 % (ff_hot) | 0.48 % | model and schematic | C |
| power: gain 64, running | at most 2.5 mW | 1.57 mW | 1.57 mW (tt) | 0.93 mW | schematic | A |
| phase margin, every loop | at least 45 deg | | 53.5 deg (ff_hot) | 8.5 deg | schematic | A |
| gain margin, every loop | at least 10 dB | | 12.1 dB (ss_cold) | 2.1 dB | schematic | A |
| startup: 10 us and 1 ms ramps | at most 50 us | | 10.9 us (ss_cold) | 39.1 us | schematic | A |
| logic_bench: failed checks of the trim search around the model | 0 | 0 | 0 | | RTL around the model | B |
| logic_reset: outputs unknown after reset (Icarus) | 0 | 0 | 0 | | RTL and mapped netlist | B |
| setup_slack, hold_slack: routed, slow and fast, 5 % derate | at least 0 ns | | 931.36 ns, 0.255 ns (fast) | | ORFS on sky130hd | B |
| route: violations | 0 | | 0 | | ORFS | B |
| bits_agree: D[1:0] against BS | 0 | 0 | 3 (ff_hot; 0 in run C, before integ1's redraw) | -3 | schematic, integ1 extracted | B: missed, pending |
| q_overturned: changes of Q after its decision | 0 | 2 | 4 (ff_hot); ss_cold 0 | -4 | schematic, integ1 extracted | B: missed, pending |

Mismatch statistics: offset before trim -1.79 / +1.76 mV at 3 sigma of 30
samples (run A, tt); the trim's DNL at most 0.48 LSB (run A, tt sample
16); the residual's worst of 30 samples at each corner is the row above.
The own rows of the project (headroom, gain drift, folded noise, bias
margin, CMFB decay, the clkgen's timing) are in the README's table with
their runs.

## Plots

Each plot is made by a committed script under doc/plots/ from a run's
output, and its caption names that run.

| Plot | What it shows | Script |
|---|---|---|
| ![DC transfer](dc_transfer.png) | the ones-density of BS (and of D[1:0]) against the input at -150, 0 and +150 mV, ff_hot (run C), with the ideal line (V_REF_IN = 0.4 V) | doc/plots/dc_transfer.py |
| ![Spectrum](spectrum.png) | the model's BS spectrum at the worst corner (ff_hot), 2^16 bits, 100 mV at 500 Hz, 0.1 % branch mismatch in the worse direction | doc/plots/spectrum.py |
| ![Residual](residual.png) | the residual offset of 30 mismatch samples at the nine holds (-40, 27, 85 C; 1.62, 1.8, 1.98 V) after one trim at 27 C, tt | doc/plots/residual.py |
| ![Trim step](trimstep.png) | the trim step against code for 30 samples, and the step at -40, 27 and 85 C, tt | doc/plots/trimstep.py |
| ![Noise](noise.png) | the front end's input-referred noise density at gain 64, tt (.noise, continuous time; no kT/C) | doc/plots/noise.py |
| ![integ1 layout](integ1_layout.png) | integ1 as drawn by layout/integ1.tcl: the OTA, the 10 x 10 MIM array in common centroid with dummies, switches, the SC CMFB | layout/integ1_png.py |

## What is not met

signoff/pending lists what is not met, each with its figure and reason:

- bits_agree (L2): 3 bits of D[1:0] against BS at ff_hot in run B.
- q_overturned (shared design review, L7): 4 changes of Q after its
  decision at ff_hot in the dc bench, each 0.9 ns before a CLK edge with
  LATCH low: a numerical flip of the comparator's latch across the
  bench's 20 ns step, gone at a 1 ns step in a short deck.
- The crossings (Heitrim: the crossings): the bias block's cascodes out of
  saturation at ff, 85 C, 1.62 V; integ1's PMOS cascode 11.3 mV into
  triode at the same crossing; the trim step 1.29 % over temperature at
  ss, 1.62 V, low passives; the level shifter's output 9.3 mV under its
  0.45 V floor at ff, 1.98 V, high passives.
- The stretch rows (80 uV residual, 76 dB SNDR) are printed and missed;
  they gate nothing.
