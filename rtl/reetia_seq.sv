// reetia_seq: wake-up sequencer of reetia.
//
// The architecture, sections Power-down and wake-up and Beyond the specification (power-down entry):
//   - bias_en rises at the first rising edge of clk that samples en = 1; cc_en CC_DELAY cycles later;
//     ready READY_DELAY cycles after cc_en.
//   - ready, cc_en and bias_en fall together at the first edge that samples en = 0, the path that rst_n
//     takes, so entry never turns on the core's precharge (bias_en high, cc_en low). An en pulse shorter
//     than the sequence aborts it there. A re-enable, after any number of cycles of en low (one
//     included), runs the whole sequence again from the edge that samples en = 1: a full bias phase.
//   - rst_n (asynchronous, active low) forces bias_en, cc_en and ready low at once. There is no
//     power-on hold-off: rst_n is held low after vdd rises until the bias has settled.
//   - cc_en is never high while bias_en is low: cc_q implies bias_q in every reachable state, and the
//     output is ANDed with bias_q as well (the core gates it once more).
// Clock gating (the architecture's supply-current rows): every register runs on gclk, gated by an
// OR-type clock gate (reetia_seq_cg) with enable en | busy. In power-down (outputs low, en low) only
// that gate sees clk; the edge that samples en = 0 clears every register, so busy falls with it.
// en is synchronous to clk, so the wake path needs no flop of its own. en set just after a rising
// edge is stable through the next low phase, and the next rising edge of clk, the one that samples
// en, is a rising edge of gclk.
module reetia_seq #(
    parameter int unsigned CC_DELAY    = 1,  // cycles from bias_en to cc_en (>= 1)
    parameter int unsigned READY_DELAY = 10  // cycles from cc_en to ready: the slowest corner's
                                             // wake figure (92.79 ns, slow_hot) plus two cycles
) (
    input  logic clk,      // 100 MHz
    input  logic rst_n,    // asynchronous, active low
    input  logic en,       // synchronous to clk
    output logic bias_en,
    output logic cc_en,
    output logic ready
);
  localparam int unsigned LAST = CC_DELAY + READY_DELAY;  // count at which ready rises
  localparam int unsigned W = (LAST < 2) ? 1 : $clog2(LAST + 1);

  if (CC_DELAY < 1) begin : g_bad_cc_delay
    $error("reetia_seq: CC_DELAY must be at least 1 (cc_en must follow bias_en)");
  end

  // cnt counts the edges that have sampled en = 1 since en was last sampled low, saturating at
  // LAST. cnt != 0 means the previous edge sampled en = 1.
  logic [W-1:0] cnt;
  logic bias_q, cc_q, ready_q;
  logic busy, gclk;

  assign busy = bias_q | cc_q | ready_q | (cnt != '0);

  reetia_seq_cg u_cg (
      .clk   (clk),
      .enable(en | busy),
      .gclk  (gclk)
  );

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      cnt     <= '0;
      bias_q  <= 1'b0;
      cc_q    <= 1'b0;
      ready_q <= 1'b0;
    end else if (!en) begin
      // Power-down entry: all three at once, as rst_n.
      cnt     <= '0;
      bias_q  <= 1'b0;
      cc_q    <= 1'b0;
      ready_q <= 1'b0;
    end else begin
      bias_q  <= 1'b1;
      cc_q    <= (cnt >= W'(CC_DELAY));
      ready_q <= (cnt >= W'(LAST));
      if (cnt != W'(LAST)) cnt <= cnt + 1'b1;
    end
  end

  assign bias_en = bias_q;
  assign cc_en   = cc_q & bias_q;
  assign ready   = ready_q;
endmodule
