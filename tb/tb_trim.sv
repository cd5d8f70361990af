// tb_trim: self-checking bench of the trim controller (rtl/trim_ctrl.sv)
// around the channel's real-number model (heitrim_model; which file is
// compiled for it is the one line of tb/channel.f).
//
// For each input-referred offset of the list (both signs, the ends of the
// trim's range and just beyond): the offset is set in the model (vos_in),
// TMODE is raised, the search runs until DONE, and its code is read. Then,
// outside tester mode (the controller passing the bench's TRIM, G, SHORT and
// RSTN through), the bench finds the model's own optimum: the code whose
// residual is least, measured on the model itself at gain 64 with the inputs
// shorted, each code from a reset, 64 bits of settling, then NREF bits
// counted (residual = (2 * ones / NREF - 1) * V_REF_IN / 64). It starts at
// the code that the offset and the nominal 50 uV step give and walks one code
// at a time while the residual falls. A case passes when the search's code
// is within one code of that optimum.
//
// Other checks, each a failure when missed: in tester mode, G = 2'b10 and
// SHORT = 1 at every falling edge of CLK until DONE; DONE within TMAX
// periods; CODE equal to TRIM at DONE; outside tester mode, TRIM, G, SHORT
// and RSTN equal to the user's pins.
//
// Prints one line a case and `failures = N`. A case that misses stays in the
// list, printed MISS.
`timescale 1ns / 1ps
module tb_trim;
  localparam real    TCLK     = 1953.125;   // 512 kHz
  localparam real    STEP     = 50e-6;      // nominal trim step at the input
  localparam real    VREF64   = 0.4 / 64.0; // V_REF_IN at gain 64
  localparam integer NREF     = 8192;       // bits of each optimum count
  localparam integer SETTLE   = 32;         // periods after RSTN, as the search
  localparam integer TMAX     = 6000;       // periods a search may take

  reg        clk = 1'b0;
  always #(TCLK / 2.0) clk = ~clk;

  reg        rst_n = 1'b0, tmode = 1'b0;
  reg  [7:0] trim_u = 8'd128;
  reg  [1:0] g_u = 2'b10;
  reg        short_u = 1'b1, rstn_u = 1'b0;
  wire [7:0] trim_o, code;
  wire [1:0] g_o, d;
  wire       short_o, rstn_o, done, bs;
  wire       bs_t;

  heitrim_model dut (.clk(clk), .rstn(rstn_o), .g(g_o), .trim(trim_o),
                     .short_in(short_o), .bs(bs), .d(d));

  // the channel's BS reaches the logic some gates after the comparator
  // decides; 10 ns stands for that here (the model's own timing of BS comes
  // on top), so no edge of CLK sees BS change at that edge
  assign #10 bs_t = bs;

  trim_ctrl ctl (.clk(clk), .rst_n(rst_n), .tmode(tmode), .trim_u(trim_u),
                 .g_u(g_u), .short_u(short_u), .rstn_u(rstn_u), .bs(bs_t),
                 .trim_o(trim_o), .g_o(g_o), .short_o(short_o),
                 .rstn_o(rstn_o), .done(done), .code(code));

  integer failures = 0;
  integer exact = 0;           // cases whose code is the optimum itself
  real    worst_in = 0.0;      // worst |residual| at the search's code, offsets within +-6.35 mV

  // ---- forced gain and SHORT through tester mode ------------------------
  integer forced_bad = 0;
  reg     watch = 1'b0;
  always @(negedge clk)
    if (watch && !(g_o === 2'b10 && short_o === 1'b1)) forced_bad = forced_bad + 1;

  // ---- the model's residual at one code, outside tester mode ------------
  task automatic residual(input integer c, output real r);
    integer i, ones;
    begin
      trim_u = c[7:0]; g_u = 2'b10; short_u = 1'b1;
      @(posedge clk); rstn_u = 1'b0;
      repeat (2) @(posedge clk);
      rstn_u = 1'b1;
      repeat (SETTLE) @(posedge clk);
      ones = 0;
      // at each edge BS (through bs_t) still holds the bit decided at the
      // edge before
      for (i = 0; i < NREF / 2; i = i + 1) begin
        @(negedge clk); ones = ones + (bs_t === 1'b1);
        @(posedge clk); ones = ones + (bs_t === 1'b1);
      end
      r = (2.0 * ones / NREF - 1.0) * VREF64;
    end
  endtask

  function automatic real fabs(input real x);
    fabs = (x < 0.0) ? -x : x;
  endfunction

  // ---- one case ---------------------------------------------------------
  real    r_meas [0:255];
  reg     have   [0:255];

  task automatic one_case(input integer n, input real vos);
    integer periods, c_s, c0, c, best, dir, j, bad;
    real    r, br, r_s;
    reg     ok, timed_out;
    begin
      for (j = 0; j < 256; j = j + 1) have[j] = 1'b0;
      dut.vos_in = vos;
      // the search
      forced_bad = 0;
      tmode = 1'b1;
      repeat (3) @(posedge clk);        // TMODE's synchroniser
      watch = 1'b1;
      periods = 3; timed_out = 1'b0;
      while (done !== 1'b1 && !timed_out) begin
        @(posedge clk); #1;
        periods = periods + 1;
        if (periods >= TMAX) timed_out = 1'b1;
      end
      watch = 1'b0;
      c_s = code;
      bad = forced_bad;
      if (trim_o !== code) bad = bad + 1;
      tmode = 1'b0;
      repeat (3) @(posedge clk);
      // the model's optimum, walked from the nominal code
      c0 = 128 - $rtoi((vos >= 0.0) ? (vos / STEP + 0.5) : (vos / STEP - 0.5));
      if (c0 < 0) c0 = 0;
      if (c0 > 255) c0 = 255;
      residual(c0, r); r_meas[c0] = r; have[c0] = 1'b1;
      best = c0; br = fabs(r);
      dir = (r > 0.0) ? -1 : 1;
      c = c0 + dir;
      while (c >= 0 && c <= 255) begin
        residual(c, r); r_meas[c] = r; have[c] = 1'b1;
        if (fabs(r) < br) begin best = c; br = fabs(r); c = c + dir; end
        else c = -1;
      end
      if (c_s >= 0 && c_s <= 255 && !have[c_s]) begin
        residual(c_s, r); r_meas[c_s] = r; have[c_s] = 1'b1;
      end
      r_s = r_meas[c_s];
      ok = !timed_out && (bad == 0) && (c_s - best <= 1) && (best - c_s <= 1);
      if (!ok) failures = failures + 1;
      if (c_s == best) exact = exact + 1;
      if (fabs(vos) <= 6.35e-3 + 1e-9 && fabs(r_s) > worst_in) worst_in = fabs(r_s);
      $display("case %2d  vos_in %+8.4f mV  code %3d  optimum %3d  residual at code %+8.1f uV  at optimum %+8.1f uV  search %4d periods (%.2f ms)  forced/done checks %0d  %0s",
               n, vos * 1e3, c_s, best, r_s * 1e6, r_meas[best] * 1e6, periods,
               periods * TCLK * 1e-6, bad,
               ok ? "ok" : (timed_out ? "MISS (no DONE)" : "MISS"));
    end
  endtask

  // ---- pass-through outside tester mode ---------------------------------
  task automatic pass_check(input [7:0] t, input [1:0] gg, input s, input rr);
    begin
      trim_u = t; g_u = gg; short_u = s; rstn_u = rr;
      #5;
      if (trim_o !== t || g_o !== gg || short_o !== s || rstn_o !== rr) begin
        failures = failures + 1;
        $display("pass-through MISS: TRIM %b G %b SHORT %b RSTN %b gave %b %b %b %b",
                 t, gg, s, rr, trim_o, g_o, short_o, rstn_o);
      end
    end
  endtask

  // offsets of the cases, in mV: zero and half a step each side (the tie
  // rule), small and large of both signs, the ends of the range (+-6.35 mV
  // is 127 steps) and just beyond them
  localparam integer NCASE = 23;
  real vos_mv [0:NCASE-1];
  integer i;

  initial begin
    vos_mv[0]  =  0.000;  vos_mv[1]  =  0.025;  vos_mv[2]  = -0.025;
    vos_mv[3]  =  0.050;  vos_mv[4]  = -0.100;  vos_mv[5]  =  0.333;
    vos_mv[6]  = -0.777;  vos_mv[7]  =  1.234;  vos_mv[8]  = -2.468;
    vos_mv[9]  =  3.100;  vos_mv[10] = -3.125;  vos_mv[11] =  4.400;
    vos_mv[12] = -5.050;  vos_mv[13] =  6.300;  vos_mv[14] = -6.300;
    vos_mv[15] =  6.350;  vos_mv[16] = -6.350;  vos_mv[17] =  6.400;
    vos_mv[18] = -6.400;  vos_mv[19] =  6.450;  vos_mv[20] = -6.450;
    vos_mv[21] =  7.000;  vos_mv[22] = -7.000;

    // vinp, vinn and vos_in start at 0 in the channel; vos_in is set after
    // time 0, case by case
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    pass_check(8'd0,   2'b00, 1'b0, 1'b1);
    pass_check(8'd255, 2'b01, 1'b1, 1'b0);
    pass_check(8'd90,  2'b11, 1'b0, 1'b1);
    pass_check(8'd128, 2'b10, 1'b1, 1'b1);
    for (i = 0; i < NCASE; i = i + 1) one_case(i, vos_mv[i] * 1e-3);
    $display("cases: %0d, %0d of them at the optimum itself; worst |residual| at the search's code within +-6.35 mV: %.1f uV",
             NCASE, exact, worst_in * 1e6);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
