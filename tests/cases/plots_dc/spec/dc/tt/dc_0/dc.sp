* Made-up test input of tests/test_plots.py: the lines of a dc deck
* (benches/dc.py writes the title, signoff's header and netlist, then
* these) that doc/plots/dc_transfer.py reads; no simulation made it.
.param vin=0.0
VRP VRPS 0 1.1
RRP VRPS VREFP 100
VRN VRNS 0 0.7
RRN VRNS VREFN 100
