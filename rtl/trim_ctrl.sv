// trim_ctrl: the production trim search of the Heitrim channel (design
// review R9; architecture, "Model and logic"). Synthesisable SystemVerilog.
//
// Pins
//   clk        CLK, 512 kHz, the channel's own clock.
//   rst_n      RST_N, the logic's reset: asynchronous, active low. It clears
//              the logic at once; its release is synchronised to CLK by two
//              flip-flops (rst_q) before it reaches the other registers.
//   tmode      TMODE, tester mode, high = trim. An asynchronous pin, taken
//              through two flip-flops (tm_q). Its rise starts one search; its
//              fall ends tester mode (and aborts a search not yet done).
//   trim_u, g_u, short_u, rstn_u
//              the user's TRIM[7:0], G[1:0], SHORT and RSTN. Outside tester
//              mode they pass straight through to the channel.
//   bs         the channel's BS, one bit each half period.
//   trim_o, g_o, short_o, rstn_o
//              TRIM, G, SHORT and RSTN to the channel.
//   done       DONE: high once a search has ended, until the next search
//              starts or RST_N; low after an aborted search.
//   code       CODE[7:0]: the search's code (kept bits while it runs, the
//              final code once DONE is high), held after tester mode ends.
//
// Tester mode forces G = 2'b10 (gain 64) and SHORT = 1, and runs:
//   1. For each bit k of TRIM from 7 (MSB) down to 0: trial = code | 1 << k;
//      RSTN low for RST_PER periods; SETTLE_PER periods (2 * SETTLE_PER bits)
//      waited out; then the ones of BS counted over n * 256 bits, where n = 1
//      for bits 7..NFINE and n = NSUM (NSUM 256-bit counts, back to back from
//      one reset, summed) for the last NFINE bits. A higher TRIM adds positive
//      offset at the input (50 uV a step) and more ones mean a more positive
//      input, so the bit is cleared when ones > n * 128 (the trial code is too
//      high) and kept when ones <= n * 128. Tie rule: a count of exactly half
//      keeps the bit (the trial code is then the one nearest zero, and the
//      lower bits can still only add to it).
//   2. Neighbour check: code, code - 1 and code + 1 (those inside 0..255), in
//      that order, each on NSUM summed 256-bit counts after its own reset and
//      settling; the one whose count is nearest half (|ones - NSUM * 128|
//      least) wins. Tie rule: a later code replaces the best only when it is
//      strictly nearer, so a tie keeps the search's code, and code - 1 wins a
//      tie with code + 1.
//   3. DONE rises; TRIM stays at the final code, RSTN high, gain 64, SHORT.
//
// Clocking: every register runs on CLK's rising edge except bs_n, which
// samples BS on CLK's falling edge. The channel's comparator decides in the
// non-overlap gap after each CLK edge (clkgen: LATCH rises once the old
// phase is off), so BS changes some gates after each edge and then holds for
// the rest of the half period. Each edge therefore samples the bit decided at
// the edge before it, settled for almost half a period: bs_n at the fall
// takes the bit decided at the last rise, and the rising edge takes BS itself,
// the bit decided at the last fall. Each rising edge adds both: two bits a
// period. The flow's constraints hold BS to that window (flow/constraint.sdc).
//
// Length (defaults RST_PER = 2, SETTLE_PER = 32, NFINE = 3, NSUM = 4): a
// coarse bit takes 2 + 32 + 128 + 1 = 163 periods, a fine bit or a neighbour
// 2 + 32 + 512 + 1 = 547; the search 5 * 163 + 3 * 547 + 3 * 547 = 4097
// periods plus 3 for the synchroniser and the start: about 8.0 ms at 512 kHz.
// Heitrim: the trim logic (doc/) has the figures of the bench's run.

`timescale 1ns / 1ps
module trim_ctrl #(
  parameter integer RST_PER    = 2,   // periods of RSTN low before each count
  parameter integer SETTLE_PER = 32,  // periods waited out after RSTN's release (64 bits)
  parameter integer NFINE      = 3,   // the last bits, and the neighbour check, on summed counts
  parameter integer NSUM       = 4    // 256-bit counts summed for those
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tmode,
  input  logic [7:0] trim_u,
  input  logic [1:0] g_u,
  input  logic       short_u,
  input  logic       rstn_u,
  input  logic       bs,
  output logic [7:0] trim_o,
  output logic [1:0] g_o,
  output logic       short_o,
  output logic       rstn_o,
  output logic       done,
  output logic [7:0] code
);

  // count of ones over NSUM * 256 bits, and the periods of a count
  localparam integer CW = $clog2(NSUM * 256 + 1);
  localparam integer PW = $clog2(NSUM * 128 + SETTLE_PER + RST_PER + 1);

  localparam logic [2:0] S_IDLE   = 3'd0,
                         S_RST    = 3'd1,
                         S_SETTLE = 3'd2,
                         S_COUNT  = 3'd3,
                         S_DECIDE = 3'd4,
                         S_DONE   = 3'd5;

  // ---- reset: asserted at once, released on CLK --------------------------
  logic [1:0] rst_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_q <= 2'b00;
    else        rst_q <= {rst_q[0], 1'b1};
  wire rst_i = rst_q[1];

  // ---- TMODE synchroniser --------------------------------------------------
  logic [1:0] tm_q;
  always_ff @(posedge clk or negedge rst_i)
    if (!rst_i) tm_q <= 2'b00;
    else        tm_q <= {tm_q[0], tmode};
  wire tm = tm_q[1];

  // ---- BS on CLK's falling edge: the bit decided at the last rise ----------
  logic bs_n;
  always_ff @(negedge clk or negedge rst_i)
    if (!rst_i) bs_n <= 1'b0;
    else        bs_n <= bs;

  // ---- the search ---------------------------------------------------------
  logic [2:0]    state;
  logic [2:0]    k;          // bit under trial
  logic          nbr;        // 0: bit by bit, 1: neighbour check
  logic [1:0]    nb;         // neighbour under count: 0 code, 1 code - 1, 2 code + 1
  logic [7:0]    trial;      // code on TRIM during a count
  logic [7:0]    best_code;
  logic [CW-1:0] best_dev;
  logic [CW-1:0] ones;
  logic [PW-1:0] per;
  logic          rstn_r;

  // the count in progress is summed (NSUM windows) for the last bits and
  // for the neighbour check; its length in periods equals half its bits
  wire           fine  = nbr || (k < NFINE);
  localparam logic [CW-1:0] HALF_C = 128, HALF_F = NSUM * 128;
  localparam logic [PW-1:0] NPER_C = 128, NPER_F = NSUM * 128;
  localparam logic [PW-1:0] RST_END = RST_PER - 1, SETTLE_END = SETTLE_PER - 1;
  wire [CW-1:0]  half  = fine ? HALF_F : HALF_C;
  wire [PW-1:0]  nper  = fine ? NPER_F : NPER_C;

  // decision on the count just ended
  wire           keep  = (ones <= half);                 // tie keeps the bit
  wire [7:0]     kept  = keep ? trial : code;
  wire [CW-1:0]  dev  = (ones >= half) ? (ones - half) : (half - ones);
  wire           better = (nb == 2'd0) || (dev < best_dev); // strictly nearer
  wire [7:0]     best_n = better ? trial : best_code;

  always_ff @(posedge clk or negedge rst_i) begin
    if (!rst_i) begin
      state     <= S_IDLE;
      k         <= 3'd7;
      nbr       <= 1'b0;
      nb        <= 2'd0;
      trial     <= 8'd128;
      code      <= 8'd0;
      best_code <= 8'd0;
      best_dev <= '0;
      ones      <= '0;
      per       <= '0;
      rstn_r    <= 1'b1;
      done      <= 1'b0;
    end else if (!tm) begin
      // outside tester mode (or leaving it): idle; CODE and DONE are held
      state  <= S_IDLE;
      rstn_r <= 1'b1;
      per    <= '0;
    end else begin
      case (state)
        S_IDLE: begin
          // tester mode has just begun: a new search from the MSB
          k      <= 3'd7;
          nbr    <= 1'b0;
          nb     <= 2'd0;
          code   <= 8'd0;
          trial  <= 8'd128;
          done   <= 1'b0;
          per    <= '0;
          rstn_r <= 1'b0;
          state  <= S_RST;
        end
        S_RST: begin
          if (per == RST_END) begin
            per    <= '0;
            rstn_r <= 1'b1;
            state  <= S_SETTLE;
          end else begin
            per <= per + 1'b1;
          end
        end
        S_SETTLE: begin
          if (per == SETTLE_END) begin
            per   <= '0;
            ones  <= '0;
            state <= S_COUNT;
          end else begin
            per <= per + 1'b1;
          end
        end
        S_COUNT: begin
          // two bits each period: bs_n (decided at the last rise) and bs
          // (decided at the last fall)
          ones <= ones + {{(CW-1){1'b0}}, bs_n} + {{(CW-1){1'b0}}, bs};
          if (per == nper - 1'b1) begin
            per   <= '0;
            state <= S_DECIDE;
          end else begin
            per <= per + 1'b1;
          end
        end
        S_DECIDE: begin
          rstn_r <= 1'b0;
          state  <= S_RST;
          if (!nbr) begin
            code <= kept;
            if (k == 3'd0) begin
              nbr   <= 1'b1;
              nb    <= 2'd0;
              trial <= kept;
            end else begin
              k     <= k - 1'b1;
              trial <= kept | (8'd1 << (k - 1'b1));
            end
          end else begin
            best_code <= best_n;
            if (better) best_dev <= dev;
            if (nb == 2'd0 && code != 8'd0) begin
              nb    <= 2'd1;
              trial <= code - 1'b1;
            end else if (nb != 2'd2 && code != 8'd255) begin
              nb    <= 2'd2;
              trial <= code + 1'b1;
            end else begin
              code   <= best_n;
              trial  <= best_n;
              done   <= 1'b1;
              rstn_r <= 1'b1;
              state  <= S_DONE;
            end
          end
        end
        S_DONE: begin
          // the final code stays on TRIM with the channel running
          rstn_r <= 1'b1;
        end
        default: state <= S_IDLE;
      endcase
    end
  end

  // ---- to the channel: forced in tester mode, the user's pins outside it ----
  assign trim_o  = tm ? trial   : trim_u;
  assign g_o     = tm ? 2'b10   : g_u;
  assign short_o = tm ? 1'b1    : short_u;
  assign rstn_o  = tm ? rstn_r  : rstn_u;

endmodule
