# integ1: layout

integ1 (design/integ1.spice: the first integrator, its OTA ota_fc with
k = 1, the SC CMFB, the switches and the MIM arrays) is drawn by one Magic
script, `layout/integ1.tcl`, as the schematic stands. It uses the kit's
layers through Magic's own types (devices are painted diffusion, poly,
contacts and metals; the MIM units capm, via3 and met3/met4 plates), and no
generator or router beyond the script's few drawing procedures.

    make -C layout                          # writes build/layout/integ1.gds
    make -C layout drc                      # the same, with Magic's full DRC
    klayout -zz -r layout/integ1_png.py     # doc/integ1_layout.png
    signoff extract signoff/integ1.toml integ1   # build/extracted/integ1.spice
    make -C layout coupling                 # the branches' coupling sums of it

![integ1 layout](integ1_layout.png)

## Floorplan

0.0998 mm^2 (signoff's figure integ1.area_um2 = 99820, from `signoff run
signoff/integ1.toml` on commit c94afc8, after the branches' redraw; 99090
before it). From the bottom
up:

| Band | Contents |
|---|---|
| bus B2 (met3) | VCM VIP VIN VREFP VREFN, a free track, the NMOS gates DAN DAP P1 P2 DBP DBN |
| bottom switch bank | the 20 bottom-plate switches, a group of five (input, Cs to VCM, Cdac to VCM, to VREFP, to VREFN) per branch and side, under columns 1, 2, 7 and 8; ptap rail below, ntap rail and nwell above |
| bus B1 (met3) | the eight bottom-plate nets, the PMOS gates DAPB P1B P2B DBPB DANB DBNB |
| MIM array | 10 x 10 units of 15.65 x 15.65 um (500 fF), the outer ring dummies; channels between columns carry each column's bottom-plate tracks (met2, left of it) and top-plate tracks (met4, right of it) |
| top-plate buses (met5) | TAP TBP TAN TBN SUMP SUMN, 1.6 um wide |
| top switch bank | top plates to VCM (early phases) and to the summing nodes, Ci's and the outputs' reset switches, over columns 0, 1, 8 and 9 |
| bus T2 (met4) | OUTP OUTN RST RSTB, a VSS shield, P1 P1B P1E P1EB, VCM, P2 P2B P2E P2EB |
| OTA (middle), CMFB (right) | the OTA with its three guard rings and RBN, RBP; the 17 CMFB switches, their bus C1 (met4) and Cc, Cr above it |

P1B, P1, VCM, P2 and P2B run between the two sections on met5 spines at
the left; VSS and VDD on met5 spines at the right. Every port is labelled
on metal in the top cell (buses' left ends, the spines, the IB lane).

## Matching

**MIM array.** One array holds all 64 units of Cs, Cdac and Ci (Ci of 16
units a side since the loop's rescaling, a1 = 0.25: Design failures, the
crossings), both branches (A, B) and both sides (P, N), in common
centroid: each column has a point mirror (column c, row r to 9 - c, 9 - r)
with the same units, so every group's centroid is the array's centre
(4.5, 4.5), and a linear gradient gives branch A and branch B the same Cs
and the same Cdac (the model's branch mismatch is their difference). Each
group of four sits in four different columns and four different rows;
branch A's units of each kind stand beside branch B's. Map (row 9 at the
top; `.` dummy, tied to VSS on both plates; a/A = Cs/Cdac of branch A side
P, b/B branch B side P, c/C and d/D the same on side N, p/n = Ci of side
P/N; columns 1 to 4 as written in layout/integ1.tcl, 5 to 8 their mirrors):

    row 9  .  .  .  .  .  .  .  .  .  .
    row 8  .  p  n  p  n  n  p  n  p  .
    row 7  .  B  D  A  C  d  b  c  a  .
    row 6  .  A  C  B  D  c  a  d  b  .
    row 5  .  p  n  p  n  n  p  n  p  .
    row 4  .  p  n  p  n  n  p  n  p  .
    row 3  .  b  d  a  c  D  B  C  A  .
    row 2  .  a  c  b  d  C  A  D  B  .
    row 1  .  p  n  p  n  n  p  n  p  .
    row 0  .  .  .  .  .  .  .  .  .  .
    col    0  1  2  3  4  5  6  7  8  9

Columns 1, 3, 6, 8 are side P, 2, 4, 5, 7 side N, so both sides interleave
too. The 36 dummies (the outer ring) keep every active unit's neighbours
alike; their met3 plates join a VSS ring 1.6 um outside the array.

**OTA.** The input pair is 8 fingers of 6/0.5 on one diffusion, A A B B B
B A A (M1 = A, M2 = B), every other strip the tail. The PMOS folding
sources are 17 fingers of 15/2: the diode MPB, then drain-sharing pairs M3
M4 M4 M3 M3 M4 M4 M3. The NMOS sinks and bias are 18 fingers of 2.5/1: MB0,
pairs M9 M0 M10 M0 M0 M10 M0 M9, MB1. The cascodes M5/M6 and M7/M8 are
four islands of two fingers each, M5 M6 M6 M5 and M7 M8 M8 M7. Every pair
has a common centroid. The input pair has its own ptap guard ring; the
PMOS rows sit in one nwell with an ntap ring; the NMOS cascodes and sinks
in a third ring (ptap). The rows carry no transistor dummies (LVS drops
only dummies whose every terminal is on one net; see Design failures,
integ1 layout).

**Routing of the branches.** A wire's capacitance changes a branch's
charge gain only where it adds to the branch's own capacitor (between the
nets of its two plates, or from its bottom plate to the summing node) or
acts against it (its top plate to the other branch's bottom plates); the
rest is to nodes held in both phases (layout/coupling.py gives the terms).
So the routing gives both branches the same wiring:

- Each column's tracks: bottom plates on met2 left of it, top plates on
  met4 right of it. Columns 1 to 4 put branch A's tracks next to the plates
  (met2 BA RA BB RB OUT, met4 TA TB SUM), their mirrors 5 to 8 branch B's
  (BB RB BA RA OUT, TB TA SUM): a column and its mirror hold the same units,
  so each branch's track sees the same plates at the same distance.
- The output's and the summing node's tracks stand outermost, and a VSS
  wire (met3, 0.6 um, tied to the dummies' ring at both ends) runs down the
  middle of each channel between two core columns: across a channel no
  branch's top plate sees a neighbour's bottom-plate track.
- The phases' wires have like neighbours: the spines P1B P1 VCM P2 P2B; in
  T2 the P1 group (P1 P1B P1E P1EB) over a VSS shield track and the P2
  group in the same order over VCM; in B1 DAPB P1B P2B DBPB; in B2 DAN DAP
  P1 P2 DBP DBN. No wire of one phase runs beside one of the other but P1
  and P2 (B2) and P1B and P2B (B1), each a single capacitor between the
  two. Before, an edge of P2 coupled 35.7 fF into P1B (P1 into P2B 0.4 fF)
  and P1 9.3 fF into RSTB (P2 0.5 fF): a glitch on one branch's switches
  as they open (Design failures, integ1's branches after extraction).

**Switches.** Each transmission gate puts its PMOS strips over its NMOS
strips on one 0.69 um pitch, joined by met1, strapped on met2 between the
devices; the branches' switches of each kind are identical cells.

## Checks

`signoff run signoff/integ1.toml --only drc,lvs,pex`: drc passed (zero
errors in the kit's KLayout deck and in Magic's full rules; antenna and
density rules not run, as signoff notes), lvs passed (158 devices, 59 nets,
"Circuits match uniquely"), pex passed. The planted layout fault
(tests/faults/integ1_centroid_typo.patch, a typo in the centroid pattern)
makes LVS fail: "XCSAP_0 is cap_mim_m3_1 area=979.69 in the schematic and
area=489.85 in the layout" (`signoff extract` on a patched copy).

## Settling on the extracted netlist

After the branches' redraw (the routing of the branches, above), `signoff
run signoff/integ1.toml` on commit c94afc8: SIGNOFF PASS (drc, lvs, pex,
spec, faults), settle 110.29 ns at tt, 144.37 ns at ss_cold, 96.56 ns at
ff_hot (limit 200 ns). The table below is from before the redraw.

integ1 extracted (capacitance only), clkgen, integ2, the bias block and
the level shifter as schematics, benches/settle.sp (fed from the bias
block), no mismatch, after the rescaling (Ci = 8 pF) and the redraw:
`signoff run signoff/integ1.toml --only spec`:

| Corner | extracted | schematic (no wire loads) |
|---|---|---|
| tt | 109.35 ns | not run after the rescaling |
| ss_cold | 143.73 ns | 129.72 ns (`make crossings`, its ss_cold) |
| ff_hot | 98.98 ns | not run after the rescaling |

Limit 200 ns at every corner: met on the extracted netlist. Before the
rescaling (Ci = 4 pF, the first drawing, ideal 10 uA bias) the extracted
figures were 116.67, 140.07 and 116.71 ns (`signoff sim
signoff/heitrim.toml settle --corner tt,ss_cold,ff_hot -j 2 --samples 0`).

## What the extraction shows

Wiring capacitance (sum of the extracted netlist's coupling capacitors on
each net, build/extracted/integ1.spice): summing nodes 416 fF (SUMP) and
409 fF (SUMN), of which 178 fF to the output is the item below; top plates
341 to 357 fF; outputs 430 and 436 fF; bottom plates 242 to 261 fF; OTA
folding nodes 40 and 38 fF.

- Magic adds met4-to-met3 area capacitance under each MIM unit's own top
  plate, although the capm between them belongs to the top plate's net:
  about 21.7 fF per 500 fF unit (4.3 %), seen as 87 fF between each Cs
  (or Cdac) group's plates and 178 fF across each Ci. It scales every
  capacitor alike, so the ratios hold; settling carries it.
- The branches' coupling sums (`make -C layout coupling`, after `signoff
  extract signoff/integ1.toml integ1`; the terms in layout/coupling.py),
  A - B averaged over the two sides:

  | Layout | Cs | Cdac | top plates to the outputs (share of Ci) |
  |---|---|---|---|
  | before (commit c5abd72) | +3.04 fF (+0.152 %) | +6.29 fF (+0.315 %) | +4.00 fF (+0.050 %) |
  | now | +0.14 fF (+0.007 %) | +0.22 fF (+0.011 %) | -0.18 fF (-0.002 %) |

  They hold the plates' nets only; the phases' wires act through the
  switches (the routing above) and show in the model bench's integ1 run:
  `signoff sim signoff/heitrim.toml model --corner tt` gave Cs A - B
  +3302 ppm and Cdac +2335 ppm before (sndr_db 64.43 dB), +1556 / -114 ppm
  with the tracks alone redrawn (70.83 dB), and +547 / +261 ppm with the
  phases' wires too (72.18 dB); ss_cold and ff_hot not run on the redraw.
- The resistors RBN and RBP are extracted as the kit's
  sky130_fd_pr__res_high_po_0p35, whose model gives about 13 % more
  resistance at 0.35 um than the schematic's sky130_fd_pr__res_high_po
  (49.4 against 43.7 kOhm for RBN, l = 44 um, an operating point at tt in
  a scratch deck that the project does not keep); the
  cascode bias drops rise in proportion. LVS does not compare resistor
  bodies.
