`timescale 1ns/1ps
// hm_frontend: level shifter and PGIA of Heitrim, real-number model.
//
//   v_in   = short_in ? 0 : (vinp - vinn)
//   v_x    = G(g) * (v_in + vos_in + (trim - 128) * trim_step)
//   OUT    : one pole at fe_pole_hz, held input over each half period
//            y(t_{n+1}) = y(t_n) + (v_x - y(t_n)) * (1 - exp(-T/2 / tau))
//   vout   = y + n_fe,  n_fe ~ N(0, sigma_fe(g)) once each half period
//
// vout is OUT - VCM, the voltage that integ1 samples. sigma_fe is the
// per-sample noise of a white, fully folded process whose in-band share
// (2 kHz of the 512 kHz up to fs/2, 1/256) is the in-band estimate that the
// model bench measures (fe_fold_uv at gain 1, from the wide-band .noise at
// OUT; fe_vn64_uv at gains 8 and 64, the .noise in-band input-referred
// figure times the gain): sigma = 16 * in-band. AN ESTIMATE: ngspice's
// .noise knows no sampling.
//
// Parameters (plusargs, defaults typical):
//   fe_gain1, fe_gain8, fe_gain64   gains at g = 00, 01, 1x (1, 8, 64)
//   fe_pole_hz                       pole at OUT, gain 1 (1.8e6: R_F C_F with Cs)
//   trim_step_uv                     trim step at the input (50)
//   fe_fold_uv                       in-band noise at OUT, gain 1 (5)
//   fe_vn64_uv                       in-band input-referred noise, gain 64 (3)
//   vos_in_uv                        start value of vos_in (0)
module hm_frontend (
  input  wire       clk,        // CLK: the model updates OUT at each edge
  input  wire [1:0] g,          // 00 = 1, 01 = 8, 1x = 64
  input  wire [7:0] trim,       // offset binary, 128 = none
  input  wire       short_in,   // high = inputs tied together
  input  wire       noise_on,
  input  real       vinp,       // INP (V)
  input  real       vinn,       // INN (V)
  input  real       vos_in,     // input-referred offset before trim (V)
  output real       vout        // OUT - VCM (V), held for the next sampling edge
);
  `include "hm_param.svh"
  integer unsigned rng_state;
  `include "hm_gauss.svh"

  real gain1, gain8, gain64, pole_hz, trim_step, fold_uv, vn64_uv;
  real y, t_last, th;

  function automatic real gain_of(input [1:0] gg);
    return gg[1] ? gain64 : (gg[0] ? gain8 : gain1);
  endfunction

  initial begin
    gain1     = param_real("fe_gain1", 1.0);
    gain8     = param_real("fe_gain8", 8.0);
    gain64    = param_real("fe_gain64", 64.0);
    pole_hz   = param_real("fe_pole_hz", 1.8e6);
    trim_step = param_real("trim_step_uv", 50.0) * 1e-6;
    fold_uv   = param_real("fe_fold_uv", 5.0);
    vn64_uv   = param_real("fe_vn64_uv", 3.0);
    rng_state = 32'h9E3779B9 ^ $rtoi(param_real("seed", 1.0));
    y = 0.0;
    vout = 0.0;
    t_last = 0.0;
    th = 976.5625;          // half period (ns) until two edges have been seen
  end

  // 3 ns after each edge (after the sampling branch has taken OUT at the
  // edge), OUT moves on to its value at the next edge
  always @(clk) begin
    real vx, vin_d, tau_ns, sigma;
    if (t_last > 0.0) th = $realtime - t_last;
    t_last = $realtime;
    #3;
    vin_d = short_in ? 0.0 : (vinp - vinn);
    vx = gain_of(g) * (vin_d + vos_in + ($itor(trim) - 128.0) * trim_step);
    tau_ns = 1e9 / (6.283185307179586 * pole_hz);
    y = y + (vx - y) * (1.0 - $exp(-th / tau_ns));
    sigma = g == 2'b00 ? 16.0 * fold_uv * 1e-6 : 16.0 * vn64_uv * 1e-6 * gain_of(g);
    vout = y + (noise_on ? sigma * rng_gauss() : 0.0);
  end
endmodule
