// tb_reset: reset test of the trim controller (rtl/trim_ctrl.sv) in Icarus.
// RST_N is held low from time 0 with CLK running and every input driven to
// a known level, then released; every output bit (TRIM, G, SHORT, RSTN,
// DONE, CODE) is read a little after each edge of CLK, in reset and after
// the release, and each X or Z bit read counts. Three runs: TMODE low
// throughout; TMODE high throughout (the search starts from the release);
// and RST_N pulsed low again in the middle of a search. The first read is
// 20 ns after time 0 (and after the third run's reset), before any edge of
// CLK: time enough for a gate netlist's unit delays, since tb/logic.sh runs
// this bench on the RTL and on the netlist that Yosys maps to the kit's
// cells.
// Prints `reset_x = N` (output bits read X or Z), and the number of reads.
`timescale 1ns / 1ps
module tb_reset;
  localparam real TCLK = 1953.125;

  reg        clk;
  reg        rst_n, tmode, short_u, rstn_u, bs;
  reg  [7:0] trim_u;
  reg  [1:0] g_u;
  wire [7:0] trim_o, code;
  wire [1:0] g_o;
  wire       short_o, rstn_o, done;

  trim_ctrl ctl (.clk(clk), .rst_n(rst_n), .tmode(tmode), .trim_u(trim_u),
                 .g_u(g_u), .short_u(short_u), .rstn_u(rstn_u), .bs(bs),
                 .trim_o(trim_o), .g_o(g_o), .short_o(short_o),
                 .rstn_o(rstn_o), .done(done), .code(code));

  initial begin
    clk = 1'b0; rst_n = 1'b0; tmode = 1'b0; bs = 1'b0;
    trim_u = 8'd77; g_u = 2'b01; short_u = 1'b0; rstn_u = 1'b1;
  end
  always #(TCLK / 2.0) clk = ~clk;

  // a known bit stream on BS: a 7-bit LFSR, one bit a half period, 10 ns
  // after each edge
  reg [6:0] lfsr = 7'h5a;
  always @(posedge clk or negedge clk) begin
    lfsr <= {lfsr[5:0], lfsr[6] ^ lfsr[5]};
    bs   <= #10 lfsr[0];
  end

  integer bad = 0, reads = 0;
  wire [22:0] outs = {trim_o, g_o, short_o, rstn_o, done, code};

  // one read: every output bit, X or Z counted
  task automatic read_outputs(input [80*8-1:0] what);
    integer b, nb;
    begin
      nb = 0;
      for (b = 0; b < 23; b = b + 1)
        if (outs[b] === 1'bx || outs[b] === 1'bz) nb = nb + 1;
      reads = reads + 1;
      if (nb != 0) begin
        if (bad < 20) $display("X/Z at %0t ns (%0s): TRIM %b G %b SHORT %b RSTN %b DONE %b CODE %b",
                               $time / 1000, what, trim_o, g_o, short_o, rstn_o, done, code);
        bad = bad + nb;
      end
    end
  endtask

  // reads 5 ns after each edge, for n periods
  task automatic watch(input integer n, input [80*8-1:0] what);
    integer i;
    begin
      for (i = 0; i < n; i = i + 1) begin
        @(posedge clk); #5 read_outputs(what);
        @(negedge clk); #5 read_outputs(what);
      end
    end
  endtask

  initial begin
    #20 read_outputs("20 ns from time 0, in reset");
    // run 1: TMODE low
    watch(8, "run 1, in reset");
    @(negedge clk) rst_n = 1'b1;
    watch(50, "run 1, after release");
    // run 2: TMODE high through a reset and its release
    rst_n = 1'b0;
    tmode = 1'b1;
    watch(8, "run 2, in reset");
    @(negedge clk) rst_n = 1'b1;
    watch(300, "run 2, after release, search running");
    // run 3: a reset in the middle of the search, then released
    #(TCLK / 3.0) rst_n = 1'b0;
    #20 read_outputs("run 3, 20 ns into the reset");
    watch(8, "run 3, in reset");
    @(negedge clk) rst_n = 1'b1;
    watch(5000, "run 3, after release, search to its end");
    if (done !== 1'b1) $display("note: DONE not high at the end of run 3 (bench's BS is a pattern, not a channel)");
    $display("reads: %0d", reads);
    $display("reset_x = %0d", bad);
    $finish;
  end
endmodule
