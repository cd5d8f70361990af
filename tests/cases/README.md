# Test cases written for the project's own tests

Waveform files in ngspice's wrdata layout (time, value pairs), written by
hand for tests/test_bits.py: one good record with a known answer, and four
bad ones that the measurement must refuse (a garbled number, a short row,
time running backwards, an empty file).

heitrim_handwritten.spice: the hand-written top that design/heitrim.sch
replaced, kept for tests/test_netlist.py, which holds the schematic's
netlist equivalent to it and makes its wrong variants itself.

Bit files (one 0 or 1 a line, the layout that the model's drive writes),
written by hand for tests/test_sndr.py, each one the SNDR measurement must
refuse: a line with a 2 (sndr_bits_garbled.txt), a line with a letter
(sndr_bits_letter.txt), an empty file (sndr_bits_empty.txt), and eight
bits, far too few for the 2 kHz band (sndr_bits_short.txt).

Extracted-netlist stand-ins for tests/test_coupling.py (integ1's branch
coupling sums, layout/coupling.py), written by hand:
coupling_small.spice with a known answer (A - B = +5 fF on Cs, +2 fF on
Cdac), coupling_garbled.spice (one value with an unknown unit) and
coupling_missing_net.spice (branch B side N left out), both of which the
sums must refuse.
