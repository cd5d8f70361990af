// heitrim_model (stand-in): a stand-in channel for the trim logic's bench
// while the real-number model (model/heitrim_model.sv) is not there. It is
// NOT the model: a second-order Boser-Wooley loop, a1 = a2 = 0.5, one bit
// each half period, with an input offset and the trim; no noise, no
// branch mismatch, no settling. Same ports and variables as the model, so
// tb/files.f swaps the two by one line.
//
//   input  clk (512 kHz), rstn (low = reset), g[1:0] (00 = 1, 01 = 8, 1x = 64),
//          trim[7:0] (offset binary, 128 = none, 50 uV a step at the input),
//          short_in (high = inputs shorted)
//   output bs (bit of each half period), d[1:0] (not carried by the
//          stand-in: held at 00; the trim logic reads BS only)
//   real   vinp, vinn (volts), vos_in (input-referred offset before trim)
//
// Input referred to the loop: u = G * (vin + vos_in + (trim - 128) * step)
// / V_REF_IN, V_REF_IN = 0.4 V at gain 1 (architecture, "Pins"), so that the
// ones-density is (1 + u) / 2. BS changes t_bs after each CLK edge, as the
// channel's comparator decides in the non-overlap gap.
`timescale 1ns / 1ps
module heitrim_model (
  input  wire       clk,
  input  wire       rstn,
  input  wire [1:0] g,
  input  wire [7:0] trim,
  input  wire       short_in,
  output reg        bs,
  output reg  [1:0] d
);
  real vinp = 0.0, vinn = 0.0, vos_in = 0.0;
  real step = 50e-6;      // trim step at the input, volts
  real vref_in = 0.4;     // V_REF_IN at gain 1, volts
  real t_bs = 10.0;       // CLK edge to BS, ns
  real x1, x2, u, gain, y;

  initial begin
    if (!$value$plusargs("step=%f", step)) step = 50e-6;
    x1 = 0.0; x2 = 0.0; bs = 1'b0; d = 2'b00;
  end

  // one loop update a half period; the bit is known t_bs after the edge
  task automatic update;
    begin
      gain = (g == 2'b00) ? 1.0 : (g == 2'b01) ? 8.0 : 64.0;
      u = gain * ((short_in ? 0.0 : (vinp - vinn)) + vos_in
                  + ($itor(trim) - 128.0) * step) / vref_in;
      y = bs ? 1.0 : -1.0;
      x2 = x2 + 0.5 * (x1 - y);
      x1 = x1 + 0.5 * (u - y);
      // integrator swing: clip at 4 (a loop overloaded by more than the
      // reference saturates rather than growing without bound)
      if (x1 > 4.0) x1 = 4.0; if (x1 < -4.0) x1 = -4.0;
      if (x2 > 4.0) x2 = 4.0; if (x2 < -4.0) x2 = -4.0;
    end
  endtask

  always @(posedge clk or negedge clk or negedge rstn) begin
    if (!rstn) begin
      x1 = 0.0; x2 = 0.0;
      bs <= 1'b0;
    end else begin
      update;
      bs <= #(t_bs) (x2 >= 0.0);
    end
  end

endmodule
