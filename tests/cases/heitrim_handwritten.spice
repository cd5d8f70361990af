* Test input of tests/test_netlist.py: the hand-written top of Heitrim as it
* stood at commit d9cebc7, before its xschem schematic (design/heitrim.sch)
* replaced it; the schematic's netlist is held equivalent to it. Change it
* only with the schematic, on purpose.
*
* heitrim: the top of the Heitrim channel. It wires the blocks and nothing
* else (the architecture's block diagram); it never .includes a leaf, so a
* bench that gets the leaf cells from signoff has each defined once.
*
* Pins: supplies VDDA/VSSA (analog) and VDDD/VSSD (clocks, switch drivers,
* latches); INP/INN Kelvin sense; VREFP/VREFN/VCM from the bench; CLK 512 kHz;
* RSTN low = reset; G1 G0 gain; T7..T0 trim code (offset binary, 128 = no
* correction); SHORT high = inputs shorted; BS bit of each half period;
* D1 D0 the two bits of the previous period (D0 first).
*
* Estimated wire loads (schematic only; they go once a block is drawn and
* extracted): 20 fF for a short local net, 50 fF for a net that runs between
* blocks across the macro (about 250 um of metal 2 at 0.2 fF/um).

.subckt heitrim VDDA VSSA VDDD VSSD INP INN VREFP VREFN VCM CLK RSTN G1 G0
+ T7 T6 T5 T4 T3 T2 T1 T0 SHORT BS D1 D0

XBIAS VREFP VREFN IB_LS IU_REF IB_A1 IB_A2 IB_A3 IB_OTA1 IB_OTA2 VDDA VSSA bias

XLS INP INN SHORT T7 T6 T5 T4 T3 T2 T1 T0 LSP LSN IB_LS IU_REF VDDA VSSA level_shifter

XPGIA LSP LSN OUT VCM S1 S8 S64 S1B S8B S64B IB_A1 IB_A2 IB_A3 VDDA VSSA pgia

* first integrator: pseudo-differential input, OUT against VCM
XI1 OUT VCM X1P X1N VCM VREFP VREFN P1 P1B P2 P2B P1E P1EB P2E P2EB
+ DAP DAPB DAN DANB DBP DBPB DBN DBNB RST RSTB IB_OTA1 VDDA VSSA integ1

XI2 X1P X1N X2P X2N VCM VREFP VREFN P1 P1B P2 P2B P1E P1EB P2E P2EB
+ DAP DAPB DAN DANB DBP DBPB DBN DBNB RST RSTB IB_OTA2 VDDA VSSA integ2

XCMP X2P X2N LATCH RSTB Q QB VDDD VSSD comparator

XCK CLK RSTN Q G1 G0 P1 P1B P2 P2B P1E P1EB P2E P2EB
+ DAP DAPB DAN DANB DBP DBPB DBN DBNB LATCH RST RSTB BS D1 D0
+ S1 S8 S64 S1B S8B S64B VDDD VSSD clkgen

* estimated wire loads
CW_LSP LSP VSSA 20f
CW_LSN LSN VSSA 20f
CW_OUT OUT VSSA 50f
CW_X1P X1P VSSA 20f
CW_X1N X1N VSSA 20f
CW_X2P X2P VSSA 20f
CW_X2N X2N VSSA 20f
CW_Q Q VSSD 20f
CW_P1 P1 VSSD 50f
CW_P2 P2 VSSD 50f
CW_P1B P1B VSSD 50f
CW_P2B P2B VSSD 50f
CW_P1E P1E VSSD 50f
CW_P2E P2E VSSD 50f
CW_P1EB P1EB VSSD 50f
CW_P2EB P2EB VSSD 50f
.ends heitrim
