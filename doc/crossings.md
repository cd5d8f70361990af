# Heitrim: the crossings

The specification (section 6) asks, before the corners count as closed,
for each block's shortest bench once, outside CI, at the crossings that
its ranges allow: slow and cold; fast and hot at the low supply; passives
against transistors. `make crossings` runs them:
`signoff run crossings/crossings.toml`, on the schematic (integ1's
schematic, without the wire loads that its drawing replaced), one run of
17 minutes on the machine's 8 cores, shared with other runs. Its corners:

| Corner | Process | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high, high (the locked corner, for the benches CI does not run) |
| ff_hot_lv | ff | 1.62 V | 85 C | low, low |
| tt_hot_lv | tt | 1.62 V | 85 C | typical |
| ss_cold_rclow | ss | 1.62 V | -40 C | low, low |
| ff_hot_rchigh | ff | 1.98 V | 85 C | high, high |

The benches: biasop (bias), sysoffset, trimstep and headroom (level
shifter, and the op-amps' devices), pgia_gain (pgia), settle (integ1),
cmfb and swing (integ1, integ2), clkgen_tim (clkgen, comparator),
stability (every loop). The table is signoff's own
(build/signoff/crossings/spec/table.md of that run), trimmed:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| integ1's OTA: least Vds - Vdsat of its tail, sources, cascodes and sinks at full-scale input (shared design review, L8) | at least 0 mV | -11.31 mV | ff_hot_lv | missed on the schematic |
| integ2's OTA: the same (shared design review, L8) | at least 0 mV | 39.04 mV | ff_hot_lv | met on the schematic |
| the bias block's copies on their real loads (shared design review, L9) | at least 50 mV | -147.39 mV | ff_hot_lv | missed on the schematic |
| integ1 settles to 0.05 % (the specification's settle row) | at most 200 ns | 129.72 ns | ss_cold | met on the schematic |
| the SC CMFB's decay per period (shared design review, L5) | at most 0.7  | 0.52763  | ss_cold_rclow | met on the schematic |
| D[1:0] pairing (clkgen) | at least 1  | 1  | ss_cold | met on the schematic |
| non-overlap gap (architecture: 5 ns) | at least 5 ns | 9.48 ns | ff_hot_rchigh | met on the schematic |
| comparator decision time (architecture: 10 ns) | at most 10 ns | 0.811 ns | ss_cold | met on the schematic |
| every loop (the specification's row) | at least 45 deg | 51.016 deg | ff_hot_lv | met on the schematic |
| every loop (the specification's row) | at least 10 dB | 11.991 dB | ss_cold_rclow | met on the schematic |
| level shifter's systematic offset (design review R1) | at least -100, at most 100 uV | -0.00021648 uV | ff_hot_rchigh | met on the schematic |
| trim step flat over -40..85 C (design review R7) | at most 1 % | 1.2908 % | ss_cold_rclow | missed on the schematic |
| level shifter's I_B source (design review R2) | at least 0 mV | 2.3444 mV | ss_cold_rclow | met on the schematic |
| level shifter's output over A1/A2's floor (design review R2) | at least 0 mV | -9.2791 mV | ff_hot_rchigh | missed on the schematic |
| A1/A2 tail (shared design review, L10) | at least 0 mV | 24.756 mV | ff_hot_rchigh | met on the schematic |
| A1/A2 PMOS cascode (shared design review, L1, L10) | at least 0 mV | 109.82 mV | ff_hot_lv | met on the schematic |
| A1/A2 second-stage load (shared design review, L10) | at least 0 mV | 211.48 mV | ss_cold_rclow | met on the schematic |
| A3 second-stage load (shared design review, L10) | at least 0 mV | 308.69 mV | ff_hot_lv | met on the schematic |
| the op-amps' other devices (shared design review, L10) | at least 0 mV | 40.039 mV | ff_hot_rchigh | met on the schematic |
| each gain's change over -40..85 C (shared design review, L3) | at most 0.1 % | 0.078717 % | ff_hot_lv | met on the schematic |

Before that run, the swing bench at the crossings found integ1's OTA out
of its linear range at 1.62 V with the plan's a1 = 0.5 (its PMOS cascode
119 mV into triode at ff_hot_lv, 43 mV at tt_hot_lv, on the settled
half-period ends at +200 mV): the loop was rescaled (a1 = b1 = 0.25,
a2 = 0.25, b2 = 0.125; Design failures, the crossings), which the run
above carries.

What the run found, each listed in the pending list until it is mended
(the rows stay in this configuration):

- **swing_ota1**: integ1's PMOS cascode (M6) 11.3 mV into triode at
  ff_hot_lv on the settled half-period ends at +200 mV in, after the
  rescaling (an earlier run with the schematic's wire loads read
  +14.1 mV). The folding source keeps 44 mV: the PMOS stack of the folded
  cascode has about 0.47 V at the OUTP peak, and at ff and 85 C their
  Vdsat take it all. Next: wider PMOS cascodes and sources (lower Vdsat),
  or the output common mode under VCM.
- **bias_margin**: at ff_hot_lv the bias block's cascodes leave
  saturation: the OTA copies' (XMP4C, XMP5C) 147 mV into triode and the
  pass device's (XMREFC) 117 mV, so the copies' currents no longer follow
  the pass device's. The lvt diodes that make vcp and vcpo at 2 uA sit
  too close to VDD at ff and 85 C, where FB at 1.1 V leaves the pass
  stack 0.52 V. Next: cascode biases that track the copies' Vdsat (a
  replica, as opamp2s's VBPC now is), not a fixed diode.
- **trim_step_flat**: 1.29 % over -40..85 C at ss_cold_rclow (limit 1 %;
  0.86 % at the locked ss_cold). Low resistors at slow devices move the
  trim units' sinks' Vds off their diode's.
- **headroom_floor**: the level shifter's output 9.3 mV under A1/A2's
  0.45 V floor at ff_hot_rchigh (INP -250 mV, INN -50 mV): high resistors
  raise the degeneration's drop at fast devices, whose follower Vgs is the
  smallest. A1/A2's own tail keeps 24.8 mV over Vdsat there (row
  headroom_a12_tail), so the input pair still works; the fixed 0.45 V
  floor is the plan's estimate, not a device's limit.
