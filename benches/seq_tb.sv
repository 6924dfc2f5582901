// seq_tb: self-checking bench of the wake-up sequencer (reetia_seq) against a cycle-level reference model.
//
// The model (seq_model) is written from the behaviour as specified (the architecture, section Power-down and
// wake-up, its Sequencer paragraph, and section Beyond the specification, power-down entry), not from the RTL:
//   - bias_en rises at the first rising edge of clk that samples en = 1; cc_en CC_DELAY cycles later; ready
//     READY_DELAY cycles after cc_en.
//   - at an edge that samples en = 0, ready, cc_en and bias_en fall together, as at rst_n. A re-enable, after one
//     cycle of en low or more, runs the whole sequence again from the edge that samples en = 1: a full bias phase.
//   - rst_n is asynchronous and active low: all three outputs low at once.
//   - cc_en is never high while bias_en is low (checked as an invariant on the RTL's outputs as well).
// Stimulus: a 100 MHz clk; en changed 1 ns after a rising edge (the sequencer's interface), as random pulses from a
// fixed seed, short (1 to 16 cycles, aborting the sequence at every step) and long (20 to 80 cycles), with gaps of
// 1 cycle (one edge samples en = 0: bias_en low for a cycle, then a full bias phase) to 40 cycles; rst_n asserted at random times within a cycle and
// released 0 to 5 cycles later, at random times at least 0.3 ns from a rising edge of clk (its recovery and removal).
// Three instances see the same stimulus: the default parameters, and two others (CC_DELAY 3 / READY_DELAY 4, whose
// count fills its 3-bit counter, and CC_DELAY 2 / READY_DELAY 13, which fills 4 bits).
// Every output of every instance is compared with its model 2 ns after each rising edge of clk, 0.2 ns before the
// next, and 10 ps after each fall of rst_n; an X or Z output is a mismatch. The bench prints the first mismatches
// with their time, a coverage line for each instance (a bench that never reached a state checks nothing, so a
// state never reached counts as a failure), then `cycles = N` and, last, `failures = N`.
`timescale 1ns / 1ps

// Reference model: one instance's outputs, cycle by cycle, from the specified behaviour.
module seq_model #(
    parameter int CC_DELAY    = 1,
    parameter int READY_DELAY = 10
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic cc_en,
    output logic ready
);
  int on_edges;   // edges in a row that sampled en = 1 (the edge that raised bias_en is 1)
  int off_edges;  // edges in a row that sampled en = 0 (0 after a reset)

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      on_edges  = 0;
      off_edges = 0;
      bias_en   = 1'b0;
      cc_en     = 1'b0;
      ready     = 1'b0;
    end else if (en) begin
      off_edges = 0;
      if (on_edges < 1000) on_edges = on_edges + 1;
      bias_en = 1'b1;
      cc_en   = (on_edges >= 1 + CC_DELAY);
      ready   = (on_edges >= 1 + CC_DELAY + READY_DELAY);
    end else begin
      on_edges = 0;
      if (off_edges < 1000) off_edges = off_edges + 1;
      bias_en = 1'b0;
      cc_en   = 1'b0;
      ready   = 1'b0;
    end
  end
endmodule

// One sequencer and its model, compared at every sample.
module seq_check #(
    parameter int    CC_DELAY    = 1,
    parameter int    READY_DELAY = 10,
    parameter string NAME        = "default"
) (
    input logic clk,
    input logic rst_n,
    input logic en
);
  localparam int MAX_PRINT = 5;    // mismatches printed an instance

  logic bias_en, cc_en, ready;     // the RTL
  logic m_bias, m_cc, m_ready;     // the model
  int mismatches = 0;              // an output differing from the model at a sample (X and Z included)
  int invariant = 0;               // cc_en high while bias_en is not high
  int printed = 0;
  int samples = 0;
  // coverage: how often each state of the sequence was reached
  int n_ready = 0, n_abort_bias = 0, n_abort_cc = 0, n_reenable = 0, n_reenable_full = 0, n_reset_busy = 0;
  logic p_bias = 1'b0, p_cc = 1'b0, p_ready = 1'b0;
  int n_rst_fall = 0;              // falls of rst_n so far

  reetia_seq #(
      .CC_DELAY   (CC_DELAY),
      .READY_DELAY(READY_DELAY)
  ) u_dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .en     (en),
      .bias_en(bias_en),
      .cc_en  (cc_en),
      .ready  (ready)
  );

  seq_model #(
      .CC_DELAY   (CC_DELAY),
      .READY_DELAY(READY_DELAY)
  ) u_model (
      .clk    (clk),
      .rst_n  (rst_n),
      .en     (en),
      .bias_en(m_bias),
      .cc_en  (m_cc),
      .ready  (m_ready)
  );

  task automatic report(input string what);
    if (printed < MAX_PRINT)
      $display("mismatch: %s at %0.3f ns (%s): %s", NAME, $realtime, what,
               $sformatf("rtl bias_en %b cc_en %b ready %b, model %b %b %b, rst_n %b en %b",
                         bias_en, cc_en, ready, m_bias, m_cc, m_ready, rst_n, en));
    printed = printed + 1;
  endtask

  task automatic check(input string where);
    samples = samples + 1;
    if (bias_en !== m_bias) begin mismatches = mismatches + 1; report({where, ", bias_en"}); end
    if (cc_en !== m_cc) begin mismatches = mismatches + 1; report({where, ", cc_en"}); end
    if (ready !== m_ready) begin mismatches = mismatches + 1; report({where, ", ready"}); end
    if (cc_en === 1'b1 && bias_en !== 1'b1) begin invariant = invariant + 1; report({where, ", cc_en without bias_en"}); end
  endtask

  always @(posedge clk) begin
    #2.0 check("edge + 2 ns");
    #7.8 check("edge + 9.8 ns");
  end

  always @(negedge rst_n) begin
    n_rst_fall = n_rst_fall + 1;
    if (bias_en === 1'b1 || cc_en === 1'b1 || ready === 1'b1) n_reset_busy = n_reset_busy + 1;
    #0.01 check("10 ps after rst_n fell");
  end

  // The invariant between samples as well: any change that leaves cc_en high without bias_en for more than 1 ps.
  always @(bias_en or cc_en) begin
    #0.001;
    if (cc_en === 1'b1 && bias_en !== 1'b1) begin invariant = invariant + 1; report("cc_en without bias_en, between samples"); end
  end

  // Coverage from the model's state, 2.5 ns after each edge (p_* hold the previous edge's, pp_* the one before).
  // A one-cycle-low re-enable: an edge sampled en = 0 after bias_en was high (bias_en falls), the next sampled en = 1
  // (bias_en rises again), with no reset between. From ready high (mid-read), it is followed to ready again: the
  // whole sequence, bias phase included.
  int p_off = 0, pp_rst = 0, p_rst = 0;
  logic pp_bias = 1'b0, pp_ready = 1'b0;
  bit mid_read = 1'b0;             // the running sequence began with a one-cycle-low re-enable from ready
  always @(posedge clk) begin
    #2.5;
    if (rst_n) begin
      if (m_ready && !p_ready) begin
        n_ready = n_ready + 1;
        if (mid_read) n_reenable_full = n_reenable_full + 1;
      end
      if (u_model.off_edges == 1 && p_bias && !p_cc) n_abort_bias = n_abort_bias + 1;  // en low before cc_en
      if (u_model.off_edges == 1 && p_cc && !p_ready) n_abort_cc = n_abort_cc + 1;      // en low before ready
      if (u_model.on_edges == 1 && p_off == 1 && !p_bias && pp_bias && pp_rst == n_rst_fall) begin
        n_reenable = n_reenable + 1;                                                    // bias_en low a cycle
        mid_read = pp_ready;
      end
    end
    if (!rst_n || !m_bias || m_ready) mid_read = 1'b0;  // ended: reset, en low, or ready reached
    pp_bias  = p_bias;
    pp_ready = p_ready;
    pp_rst   = p_rst;
    p_bias   = m_bias;
    p_cc     = m_cc;
    p_ready  = m_ready;
    p_off    = u_model.off_edges;
    p_rst    = n_rst_fall;
  end
endmodule

module seq_tb;
  localparam int CYCLES = 20000;     // by count
  localparam real PERIOD = 10.0;     // 100 MHz

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  int seed_en = 20261;               // fixed seeds: the same run every time
  int seed_rst = 7;
  int cycle = 0;
  int resets = 0;
  bit done = 1'b0;

  always #(PERIOD / 2) clk = ~clk;   // rising edges at 5, 15, 25 ... ns
  always @(posedge clk) cycle = cycle + 1;

  function automatic int rnd_en(input int lo, input int hi);
    int r;
    r = $random(seed_en);
    if (r < 0) r = -r;
    return lo + (r % (hi - lo + 1));
  endfunction

  function automatic int rnd_rst(input int lo, input int hi);
    int r;
    r = $random(seed_rst);
    if (r < 0) r = -r;
    return lo + (r % (hi - lo + 1));
  endfunction

  seq_check #(.CC_DELAY(1), .READY_DELAY(10), .NAME("default (1, 10)")) u_a (.clk(clk), .rst_n(rst_n), .en(en));
  seq_check #(.CC_DELAY(3), .READY_DELAY(4), .NAME("CC_DELAY 3, READY_DELAY 4")) u_b (.clk(clk), .rst_n(rst_n), .en(en));
  seq_check #(.CC_DELAY(2), .READY_DELAY(13), .NAME("CC_DELAY 2, READY_DELAY 13")) u_c (.clk(clk), .rst_n(rst_n), .en(en));

  // en: pulses and gaps of random length, changed 1 ns after a rising edge.
  initial begin : drive_en
    int len, kind;
    repeat (3) @(posedge clk);
    forever begin
      kind = rnd_en(0, 99);
      if (kind < 45) len = rnd_en(1, 16);          // short: aborts at every step of the sequence
      else len = rnd_en(20, 80);                   // long: reaches ready and holds it
      @(posedge clk);
      #1.0 en = 1'b1;
      repeat (len) @(posedge clk);
      kind = rnd_en(0, 99);
      if (kind < 30) len = 1;                      // one edge samples en = 0: bias_en low for a cycle
      else if (kind < 60) len = rnd_en(2, 5);
      else len = rnd_en(6, 40);
      #1.0 en = 1'b0;
      repeat (len - 1) @(posedge clk);
    end
  end

  // rst_n: asserted at a random time within a cycle, on average every 150 cycles; released in the same cycle or
  // 1 to 5 edges later, at a random time at least 0.3 ns from a rising edge.
  initial begin : drive_rst
    int a, d, n;
    #0.5 rst_n = 1'b0;                             // the first reset, before the first edge
    #12.0 rst_n = 1'b1;                            // released at 12.5 ns, between the edges at 5 and 15
    forever begin
      repeat (rnd_rst(20, 280)) @(posedge clk);
      a = rnd_rst(300, 9500);                      // ps after the edge
      #(a * 1ps) rst_n = 1'b0;
      resets = resets + 1;
      n = rnd_rst(0, 5);
      if (n == 0) begin
        d = rnd_rst(10, 9700 - a);                 // a pulse within the cycle
        #(d * 1ps) rst_n = 1'b1;
      end else begin
        repeat (n) @(posedge clk);
        #(rnd_rst(300, 9700) * 1ps) rst_n = 1'b1;
      end
    end
  end

  task automatic coverage(input string name, input int n_ready, input int n_abort_bias, input int n_abort_cc,
                          input int n_reenable, input int n_reenable_full, input int n_reset_busy, inout int holes);
    $display("coverage: %s: ready reached %0d, aborted before cc_en %0d, aborted before ready %0d, re-enabled after bias_en low a cycle %0d, of which from ready through a full bias phase to ready again %0d, reset while busy %0d",
             name, n_ready, n_abort_bias, n_abort_cc, n_reenable, n_reenable_full, n_reset_busy);
    if (n_ready < 10 || n_abort_bias < 10 || n_abort_cc < 10 || n_reenable < 10 || n_reenable_full < 10
        || n_reset_busy < 10) begin
      $display("coverage: %s: a state of the sequence was reached fewer than 10 times (counted as a failure)", name);
      holes = holes + 1;
    end
  endtask

  initial begin : finish
    int failures, holes;
    holes = 0;
    repeat (CYCLES) @(posedge clk);
    #9.9;
    coverage(u_a.NAME, u_a.n_ready, u_a.n_abort_bias, u_a.n_abort_cc, u_a.n_reenable, u_a.n_reenable_full,
             u_a.n_reset_busy, holes);
    coverage(u_b.NAME, u_b.n_ready, u_b.n_abort_bias, u_b.n_abort_cc, u_b.n_reenable, u_b.n_reenable_full,
             u_b.n_reset_busy, holes);
    coverage(u_c.NAME, u_c.n_ready, u_c.n_abort_bias, u_c.n_abort_cc, u_c.n_reenable, u_c.n_reenable_full,
             u_c.n_reset_busy, holes);
    $display("samples: %0d an instance, resets: %0d", u_a.samples, resets);
    $display("mismatches: %0d, %0d, %0d; invariant violations: %0d, %0d, %0d",
             u_a.mismatches, u_b.mismatches, u_c.mismatches, u_a.invariant, u_b.invariant, u_c.invariant);
    failures = u_a.mismatches + u_b.mismatches + u_c.mismatches + u_a.invariant + u_b.invariant + u_c.invariant
               + holes;
    $display("cycles = %0d", cycle);
    $display("failures = %0d", failures);
    $finish(0);
  end
endmodule
