`timescale 1ns/1ps
// hm_integ: one double-sampled switched-capacitor integrator of Heitrim
// (integ1 or integ2, chosen by PFX), real-number model.
//
// Branch A samples in P1 (CLK high) and transfers in P2; branch B samples
// in P2 and transfers in P1. Each branch has its own input capacitor and
// its own DAC pair: its charge gains are
//   a_A = Cs_A / Ci,  a_B = Cs_B / Ci                   (input)
//   bp_A, bn_A, bp_B, bn_B = Cdac / Ci for Y = 1 and Y = 0 (DAC)
// so a mismatch between the branches multiplies the transferred charge by
// (-1)^n e/2: the input is imaged to fs/2 - fin, and the DAC's shaped noise
// from near fs/2 folds into band.
//
// Transfer of branch k in half period n (y = the bit decided at the edge
// that starts it, v_k = the input that branch k held at the edge):
//   q     = a_k v_k - (y ? bp_k : -bn_k) vref - s isi_k + n_ktc
//           s = (y ? 1 : -1) when y differs from the bit of the transfer
//           before (the bit changed at this edge), else 0: the extra DAC
//           step of a transfer after a change, measured per branch
//   X_id  = (p X + g q) + dx0_k,  with the OTA's finite DC gain A
//           p = (1 + 1/A) / (1 + (1 + a + b)/A),  g = 1 / (1 + (1 + a + b)/A)
//   n_ktc ~ N(0, a_k^2 4 k T (Cs + Cdac) / Cs^2)   kT/C of both capacitors
//           of both sides, input-referred (AN ESTIMATE: no transistor run
//           gives a clocked circuit's noise)
// and the step dX = X_id - X settles in the integrating time
// t = T/2 - t_gap: linear with tau = 1 / (2 pi beta GBW) while
// |dX| <= SR tau, otherwise it slews first (Malcovati et al., "Behavioral
// modeling of switched-capacitor sigma-delta modulators", IEEE TCAS-I,
// 2003):
//   t_s  = |dX| / SR - tau
//   err  = dX exp(-t / tau)                       no slewing
//        = sign(dX) SR tau exp(-(t - t_s) / tau)   t_s < t
//        = dX - sign(dX) SR t                     t_s >= t (still slewing)
//   X    = clip(X + dX - err, +-xmax)
// RSTN low clears X (Ci shorted, outputs at VCM).
//
// Parameters (plusargs PFX_NAME, defaults typical design values):
//   a_a a_b bp_a bn_a bp_b bn_b   charge gains (integ1 0.25 / 0.25; integ2 0.25 / 0.125)
//   dx0_a_mv dx0_b_mv              step of each branch with no input and no net DAC
//   isi_a_mv isi_b_mv              extra DAC step of a transfer after a change of the bit
//   a0_db gbw_mhz slew_vus beta    OTA in the transfer configuration
//   cs_pf cdac_pf                  absolute capacitances for kT/C
//   xmax                           output swing limit, differential (V)
// and the shared vref (VREFP - VREFN, V), t_gap_ns, temp_c.
module hm_integ #(
  parameter string PFX = "i1",
  parameter real A_NOM = 0.25,      // Cs / Ci (design)
  parameter real B_NOM = 0.25,      // Cdac / Ci (design)
  parameter real CS_PF = 2.0,
  parameter real CDAC_PF = 2.0,
  parameter real BETA_NOM = 0.65,
  parameter real A0_DB = 64.0,
  parameter real GBW_MHZ = 30.0,
  parameter real SLEW_VUS = 20.0,
  parameter integer SEED_SALT = 1
) (
  input  wire clk,
  input  wire rstn,
  input  wire y,          // the bit for this half period's transfer
  input  wire noise_on,
  input  real vin,        // the voltage that the sampling branch takes
  output real x           // output, differential (V)
);
  `include "hm_param.svh"
  integer unsigned rng_state;
  `include "hm_gauss.svh"

  real a_a, a_b, bp_a, bn_a, bp_b, bn_b, dx0_a, dx0_b, isi_a, isi_b;
  reg y_prev;
  real a0, gbw, slew, beta, cs, cdac, xmax, vref, t_gap, temp_k;
  real v_a, v_b;          // held samples of branch A and B
  real t_last, th;
  localparam real K_B = 1.380649e-23;

  function automatic string pn(input string name);
    return {PFX, "_", name};
  endfunction

  initial begin
    a_a   = param_real(pn("a_a"), A_NOM);
    a_b   = param_real(pn("a_b"), A_NOM);
    bp_a  = param_real(pn("bp_a"), B_NOM);
    bn_a  = param_real(pn("bn_a"), B_NOM);
    bp_b  = param_real(pn("bp_b"), B_NOM);
    bn_b  = param_real(pn("bn_b"), B_NOM);
    dx0_a = param_real(pn("dx0_a_mv"), 0.0) * 1e-3;
    dx0_b = param_real(pn("dx0_b_mv"), 0.0) * 1e-3;
    isi_a = param_real(pn("isi_a_mv"), 0.0) * 1e-3;
    isi_b = param_real(pn("isi_b_mv"), 0.0) * 1e-3;
    y_prev = 1'b0;
    a0    = 10.0 ** (param_real(pn("a0_db"), A0_DB) / 20.0);
    gbw   = param_real(pn("gbw_mhz"), GBW_MHZ) * 1e6;
    slew  = param_real(pn("slew_vus"), SLEW_VUS) * 1e6;
    beta  = param_real(pn("beta"), BETA_NOM);
    cs    = param_real(pn("cs_pf"), CS_PF) * 1e-12;
    cdac  = param_real(pn("cdac_pf"), CDAC_PF) * 1e-12;
    xmax  = param_real(pn("xmax"), 1.0);
    vref  = param_real("vref", 0.4);
    t_gap = param_real("t_gap_ns", 20.0) * 1e-9;
    temp_k = param_real("temp_c", 27.0) + 273.15;
    rng_state = (32'h85EBCA6B * SEED_SALT) ^ $rtoi(param_real("seed", 1.0));
    if (rng_state == 0) rng_state = 1;
    x = 0.0; v_a = 0.0; v_b = 0.0;
    t_last = 0.0; th = 976.5625e-9;
  end

  function automatic real settle(input real dx, input real t);
    real tau, ts, err, sgn;
    tau = 1.0 / (6.283185307179586 * beta * gbw);
    sgn = dx < 0.0 ? -1.0 : 1.0;
    if (sgn * dx <= slew * tau) err = dx * $exp(-t / tau);
    else begin
      ts = sgn * dx / slew - tau;
      if (ts < t) err = sgn * slew * tau * $exp(-(t - ts) / tau);
      else err = dx - sgn * slew * t;
    end
    return dx - err;
  endfunction

  // at each edge the branch that sampled holds its input; 2 ns later
  // (after the comparator's decision at 1 ns) the other branch transfers
  always @(clk) begin
    real a, bp, bn, d0, isi, q, ctot, p, gg, xid, sig_in, vk;
    reg p1;
    p1 = clk;                                  // rising edge: P1 begins
    if (t_last > 0.0) th = ($realtime - t_last) * 1e-9;
    t_last = $realtime;
    // P1 begins: branch A starts sampling, B (sampled in P2) holds; and back
    if (p1) v_b = vin; else v_a = vin;
    #2;
    if (!rstn) begin x = 0.0; y_prev = 1'b0; end
    else begin
      // P1: branch B transfers; P2: branch A transfers
      if (p1) begin a = a_b; bp = bp_b; bn = bn_b; d0 = dx0_b; isi = isi_b; vk = v_b; end
      else    begin a = a_a; bp = bp_a; bn = bn_a; d0 = dx0_a; isi = isi_a; vk = v_a; end
      sig_in = $sqrt(4.0 * K_B * temp_k * (cs + cdac)) / cs;
      q = a * vk - (y ? bp * vref : -bn * vref)
          - (y != y_prev ? (y ? isi : -isi) : 0.0)
          + (noise_on ? a * sig_in * rng_gauss() : 0.0);
      y_prev = y;
      ctot = 1.0 + a + 0.5 * (bp + bn);
      p = (1.0 + 1.0 / a0) / (1.0 + ctot / a0);
      gg = 1.0 / (1.0 + ctot / a0);
      xid = p * x + gg * q + d0;
      x = x + settle(xid - x, th - t_gap);
      if (x > xmax) x = xmax;
      if (x < -xmax) x = -xmax;
    end
  end
endmodule
