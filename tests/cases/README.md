# Test cases written for the project's own tests

Waveform files in ngspice's wrdata layout (time, value pairs), written by
hand for tests/test_bits.py: one good record with a known answer, and four
bad ones that the measurement must refuse (a garbled number, a short row,
time running backwards, an empty file).

heitrim_handwritten.spice: the hand-written top that design/heitrim.sch
replaced, kept for tests/test_netlist.py, which holds the schematic's
netlist equivalent to it and makes its wrong variants itself.
