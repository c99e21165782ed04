// seq_tb: the sequencer's reset test and directed stimulus, on rtl/qseq.sv or on its mapped netlist (Yosys onto
// sg13g2_stdcell, simulated with the kit's Verilog cell models): both are module qseq, and benches/seq.sh
// compiles this bench once with each.
//
// Cycle (t = 0 at P1's rise, period 15.0916 ns, as the modulator's bench phases): clk (P1) high for 7.0 ns; the
// comparators decide at PL (3.0 ns) and their latches hold tI/tQ from then until the next decision: the bench
// drives tI/tQ at 4.1 ns (the latest decision, at the slow corner, as flow/qseq.sdc takes it); phase 2 runs from
// 7.5 ns (P2's rise) to 14.4 ns (P2's fall), and di/dq are read at the next P1's rise.
//
// Reset test: cycles 0 and 1 run with rst_n high and the registers still unknown, as at power-up; rst_n falls
// 2 ns into cycle 2 and is released 2 ns into cycle 6 (four cycles low, as in the modulator's bench), with tI
// and tQ driven to known words throughout. Every output bit (s, ca, cb, di, dq: 14) is sampled at 2.5, 7.5 and
// 14.4 ns into each cycle and just before the next P1's rise, from the release to the end of the run;
// `unknowns` counts the X or Z bits among them.
//
// Directed stimulus, from the cycle of the release (LO state 0) on: pass 1 holds each of the 64 pairs of 3-bit
// words (tI, tQ), bubbles included, for four cycles, so that every pair meets every LO state (4 x 64 = 256
// combinations); pass 2 draws 256 pairs from a fixed seed, so that the words change every cycle in every
// state. Each cycle: s, ca and cb at P2's rise and again at P2's fall against the steering table, di and dq at
// P2's rise and at the next P1's rise against the DAC's level (package seq_expect). `coverage` counts the
// state-and-word-pair combinations met by the checks (256 needed); a missing one is a failure.
//
// Prints: failures_TAG, unknowns_TAG, coverage_TAG, coverage_missing_TAG, unknowns_before_reset_TAG (for the
// record: the outputs before the first reset), and "seq_tb TAG done" last. +tag=NAME names the netlist.

`timescale 1ns / 100fs

module seq_tb;
  import seq_expect::*;

  localparam real T       = 15.0916;  // cycle, ns
  localparam real T_P1    = 7.0;      // P1 high
  localparam real T_DEC   = 4.1;      // tI/tQ change: the latest decision after PL (flow/qseq.sdc)
  localparam real T_P2R   = 7.5;      // P2's rise
  localparam real T_P2F   = 14.4;     // P2's fall
  localparam real T_READ  = T - 0.05; // just before the next P1's rise
  localparam int  REL     = 6;        // cycle of the release
  localparam int  PASS1   = 256;      // 64 pairs x 4 states
  localparam int  PASS2   = 256;
  localparam int  SEED    = 20250101;
  localparam int  MAXSHOW = 10;

  logic       clk = 1'b0, rst_n = 1'b1;
  logic [2:0] tI = 3'b011, tQ = 3'b001;
  wire  [3:0] s;
  wire  [2:0] ca, cb;
  wire  [1:0] di, dq;

  qseq dut (.clk(clk), .rst_n(rst_n), .tI(tI), .tQ(tQ), .s(s), .ca(ca), .cb(cb), .di(di), .dq(dq));

  string tag;
  int    failures = 0, unknowns = 0, unknowns_before = 0, shown = 0;
  bit    seen[4][8][8];

  function automatic int xz_bits();
    logic [13:0] all;
    all = {s, ca, cb, di, dq};
    xz_bits = 0;
    foreach (all[k]) if (all[k] !== 1'b0 && all[k] !== 1'b1) xz_bits++;
  endfunction

  task automatic fail(input string what, input int c, input int n, input string got, input string want);
    failures++;
    if (shown < MAXSHOW) begin
      shown++;
      $display("seq_tb %s: cycle %0d LO state %0d, tI=%b tQ=%b: %s is %s, expected %s", tag, c, n % 4, tI, tQ,
               what, got, want);
    end
  endtask

  // the steering and code selects, held through phase 2
  task automatic check_selects(input int c, input int n);
    if (s !== exp_s(n)) fail("s", c, n, $sformatf("%b", s), $sformatf("%b", exp_s(n)));
    if (ca !== exp_ca(n, tI, tQ)) fail("ca", c, n, $sformatf("%b", ca), $sformatf("%b", exp_ca(n, tI, tQ)));
    if (cb !== exp_cb(n, tI, tQ)) fail("cb", c, n, $sformatf("%b", cb), $sformatf("%b", exp_cb(n, tI, tQ)));
  endtask

  task automatic check_codes(input int c, input int n);
    if (di !== level(tI)) fail("di", c, n, $sformatf("%b", di), $sformatf("%b", level(tI)));
    if (dq !== level(tQ)) fail("dq", c, n, $sformatf("%b", dq), $sformatf("%b", level(tQ)));
  endtask

  // one cycle from P1's rise; c counts from cycle 0, the words (wi, wq) are the decision of this cycle
  task automatic cycle(input int c, input logic [2:0] wi, input logic [2:0] wq);
    int n;
    n = c - REL;
    clk = 1'b1;
    #(2.0);
    if (c == REL) rst_n = 1'b1;                                      // released 2 ns into phase 1
    if (c == 2) rst_n = 1'b0;
    #(0.5);
    if (c >= REL) unknowns += xz_bits(); else if (c < 2) unknowns_before += xz_bits();
    #(T_DEC - 2.5);
    tI = wi;
    tQ = wq;
    #(T_P1 - T_DEC);
    clk = 1'b0;
    #(T_P2R - T_P1);
    if (c >= REL) begin
      unknowns += xz_bits();
      check_selects(c, n);
      check_codes(c, n);
      seen[n % 4][tI][tQ] = 1'b1;
    end
    #(T_P2F - T_P2R);
    if (c >= REL) begin
      unknowns += xz_bits();
      check_selects(c, n);
    end
    #(T_READ - T_P2F);
    if (c >= REL) begin
      unknowns += xz_bits();
      check_codes(c, n);
    end
    #(T - T_READ);
  endtask

  initial begin
    int c, covered, seed;
    logic [5:0] pair;
    if (!$value$plusargs("tag=%s", tag)) tag = "rtl";
    seed = SEED;
    // power-up and reset: known words on tI and tQ
    for (c = 0; c < REL; c++) cycle(c, 3'b011, 3'b001);
    // pass 1: every pair in every LO state
    for (int p = 0; p < PASS1; p++) begin
      pair = 6'(p / 4);
      cycle(c, pair[2:0], pair[5:3]);
      c++;
    end
    // pass 2: a new pair every cycle
    for (int p = 0; p < PASS2; p++) begin
      pair = 6'($urandom(seed));
      cycle(c, pair[2:0], pair[5:3]);
      c++;
    end
    covered = 0;
    for (int n = 0; n < 4; n++)
      for (int i = 0; i < 8; i++)
        for (int q = 0; q < 8; q++) covered += seen[n][i][q];
    if (covered != 256)
      $display("seq_tb %s: %0d of the 256 state-and-word-pair combinations were not met", tag, 256 - covered);
    failures += 256 - covered;
    $display("failures_%s = %0d", tag, failures);
    $display("unknowns_%s = %0d", tag, unknowns);
    $display("unknowns_before_reset_%s = %0d", tag, unknowns_before);
    $display("coverage_%s = %0d", tag, covered);
    $display("coverage_missing_%s = %0d", tag, 256 - covered);
    $display("seq_tb %s done", tag);
    $finish;
  end
endmodule
