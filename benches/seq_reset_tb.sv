// seq_reset_tb: reset test of the wake-up sequencer (reetia_seq) in Icarus, a four-state simulator.
//
// Each case is its own instance, so each starts from unknown register state: the RTL has no initial values, and at
// time 0 its registers, busy and the gated clock are X. rst_n starts unknown too (as at power-up) and falls at 3 ns;
// from 1 ns later every output is sampled twice a clock cycle (1 ns after each rising and each falling edge of the
// reference clock) until the end, through the reset, its release and a wake-up and power-down after it. An output
// that is X or Z at any sample counts. The cases:
//   clk running, stopped low and stopped high while rst_n is low (a stopped clock starts 12.5 ns after the release,
//   in phase with the running one), times en during reset at 0, 1 and X. An en at X is set to 0 or 1 (both
//   cases) 1 ns after a rising edge of the reference clock before the release, as the interface asks: en is
//   synchronous to clk and known whenever rst_n is high.
// After the release: en held at its value for 20 cycles, low for 5, high for 25 (through ready at the default
// READY_DELAY), low for 10. The bench prints the first unknown samples, then `cases_ready = N` (cases whose
// sequencer reached ready after the release; fewer than all 12 with no unknown output stops the run with an error),
// `samples = N` and, last, `unknown_outputs = N`.
`timescale 1ns / 1ps

module seq_reset_case #(
    parameter int   CLK_MODE = 0,      // 0 running, 1 stopped low during reset, 2 stopped high during reset
    parameter logic EN_RESET = 1'b0,   // en while rst_n is low: 0, 1 or X
    parameter logic EN_AFTER = 1'b0,   // en from 96 ns on, and at the release
    parameter string NAME = ""
) ();
  localparam real T_RESET   = 3.0;     // rst_n falls
  localparam real T_RELEASE = 102.5;   // rst_n rises, 2.5 ns before a rising edge of the reference clock
  localparam int  MAX_PRINT = 1;      // unknown samples printed a case

  logic clk;
  logic rst_n = 1'bx;
  logic en = EN_RESET;
  wire bias_en, cc_en, ready;
  int unknown = 0;
  int samples = 0;
  int printed = 0;
  bit ready_seen = 1'b0;                // ready was high at a sample: the wake-up after the release ran

  reetia_seq u_dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .en     (en),
      .bias_en(bias_en),
      .cc_en  (cc_en),
      .ready  (ready)
  );

  // The reference clock of the bench: rising edges at 5, 15, 25 ... ns.
  logic ref_clk = 1'b0;
  always #5 ref_clk = ~ref_clk;

  // clk: the reference clock, or held while rst_n is low and started after the release.
  initial begin
    if (CLK_MODE == 0) begin
      clk = 1'b0;
      forever #5 clk = ~clk;
    end else begin
      clk = (CLK_MODE == 2);
      #(T_RELEASE + 7.5);                 // 110 ns: the reference clock falls here
      clk = 1'b0;
      forever #5 clk = ~clk;
    end
  end

  initial begin
    #T_RESET rst_n = 1'b0;
    #(96.0 - T_RESET) en = EN_AFTER;      // 1 ns after the rising edge at 95 ns
    #(T_RELEASE - 96.0) rst_n = 1'b1;
  end

  // en after the release, changed 1 ns after a rising edge of the reference clock.
  initial begin
    #(T_RELEASE);
    @(posedge ref_clk);                   // 105 ns
    repeat (20) @(posedge ref_clk);
    #1 en = 1'b0;
    repeat (5) @(posedge ref_clk);
    #1 en = 1'b1;
    repeat (25) @(posedge ref_clk);
    #1 en = 1'b0;
  end

  task automatic sample();
    samples = samples + 3;
    if (ready === 1'b1) ready_seen = 1'b1;
    if ($isunknown(bias_en) || $isunknown(cc_en) || $isunknown(ready)) begin
      unknown = unknown + $isunknown(bias_en) + $isunknown(cc_en) + $isunknown(ready);
      if (printed < MAX_PRINT)
        $display("unknown: %s at %0.1f ns: bias_en %b cc_en %b ready %b (rst_n %b, en %b, clk %b)", NAME, $realtime,
                 bias_en, cc_en, ready, rst_n, en, clk);
      printed = printed + 1;
    end
  endtask

  // From 1 ns after rst_n falls: 1 ns after each edge of the reference clock.
  initial begin
    #(T_RESET + 1.0) sample();
    forever begin
      @(ref_clk);
      #1 sample();
    end
  end
endmodule

module seq_reset_tb;
  localparam int CYCLES = 75;   // reference clock cycles of the run, by count

  seq_reset_case #(.CLK_MODE(0), .EN_RESET(1'b0), .EN_AFTER(1'b0), .NAME("clk running, en 0")) c00 ();
  seq_reset_case #(.CLK_MODE(0), .EN_RESET(1'b1), .EN_AFTER(1'b1), .NAME("clk running, en 1")) c01 ();
  seq_reset_case #(.CLK_MODE(0), .EN_RESET(1'bx), .EN_AFTER(1'b0), .NAME("clk running, en X then 0")) c0x0 ();
  seq_reset_case #(.CLK_MODE(0), .EN_RESET(1'bx), .EN_AFTER(1'b1), .NAME("clk running, en X then 1")) c0x1 ();
  seq_reset_case #(.CLK_MODE(1), .EN_RESET(1'b0), .EN_AFTER(1'b0), .NAME("clk stopped low, en 0")) c10 ();
  seq_reset_case #(.CLK_MODE(1), .EN_RESET(1'b1), .EN_AFTER(1'b1), .NAME("clk stopped low, en 1")) c11 ();
  seq_reset_case #(.CLK_MODE(1), .EN_RESET(1'bx), .EN_AFTER(1'b0), .NAME("clk stopped low, en X then 0")) c1x0 ();
  seq_reset_case #(.CLK_MODE(1), .EN_RESET(1'bx), .EN_AFTER(1'b1), .NAME("clk stopped low, en X then 1")) c1x1 ();
  seq_reset_case #(.CLK_MODE(2), .EN_RESET(1'b0), .EN_AFTER(1'b0), .NAME("clk stopped high, en 0")) c20 ();
  seq_reset_case #(.CLK_MODE(2), .EN_RESET(1'b1), .EN_AFTER(1'b1), .NAME("clk stopped high, en 1")) c21 ();
  seq_reset_case #(.CLK_MODE(2), .EN_RESET(1'bx), .EN_AFTER(1'b0), .NAME("clk stopped high, en X then 0")) c2x0 ();
  seq_reset_case #(.CLK_MODE(2), .EN_RESET(1'bx), .EN_AFTER(1'b1), .NAME("clk stopped high, en X then 1")) c2x1 ();

  int woke;
  initial begin
    int unknown, samples;
    #(CYCLES * 10.0);
    unknown = c00.unknown + c01.unknown + c0x0.unknown + c0x1.unknown + c10.unknown + c11.unknown + c1x0.unknown
              + c1x1.unknown + c20.unknown + c21.unknown + c2x0.unknown + c2x1.unknown;
    samples = c00.samples + c01.samples + c0x0.samples + c0x1.samples + c10.samples + c11.samples + c1x0.samples
              + c1x1.samples + c20.samples + c21.samples + c2x0.samples + c2x1.samples;
    woke = c00.ready_seen + c01.ready_seen + c0x0.ready_seen + c0x1.ready_seen + c10.ready_seen + c11.ready_seen
           + c1x0.ready_seen + c1x1.ready_seen + c20.ready_seen + c21.ready_seen + c2x0.ready_seen + c2x1.ready_seen;
    // A case whose sequencer never reached ready after the release sampled too little to judge: with no unknown
    // output to report, that is an error of the run (no figure), not a pass.
    if (unknown == 0 && woke != 12) $fatal(1, "seq_reset_tb: only %0d of 12 cases reached ready after the release", woke);
    $display("cases_ready = %0d", woke);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end
endmodule
