`timescale 1ns/1ps
// hm_comparator: StrongARM latch and SR latch of Heitrim, real-number model.
//
// LATCH rises in the gap after each CLK edge (1 ns after the edge here):
//   Q = (X2 - vos) > (Q_old ? -hys/2 : +hys/2)
// so the threshold sits at vos and moves by half the hysteresis towards
// keeping the old state. RSTB low (RSTN low) holds Q = 0.
// Parameters: cmp_vos_mv (0), cmp_hys_mv (0), measured by the model bench.
module hm_comparator (
  input  wire clk,
  input  wire rstn,
  input  real x2,          // integ2's output, differential (V)
  output reg  q
);
  `include "hm_param.svh"
  real vos, hys;
  initial begin
    vos = param_real("cmp_vos_mv", 0.0) * 1e-3;
    hys = param_real("cmp_hys_mv", 0.0) * 1e-3;
    q = 1'b0;
  end
  always @(clk) begin
    #1;
    if (!rstn) q = 1'b0;
    else q = (x2 - vos) > (q ? -0.5 * hys : 0.5 * hys);
  end
  always @(negedge rstn) q = 1'b0;
endmodule
