// seq_loop_tb: the sequencer closed in the loop with the real-number model (rtl/qmod_model.sv): qseq turns the
// model's thermometer words and its LO state into s, ca and cb, the model takes them in phase 2, and the bench
// judges every cycle against the steering table and the DAC's level (package seq_expect).
//
// Clock and reset as the modulator's bench: P1 rises at the start of each cycle (15.0916 ns, high 7.0 ns);
// rst_n is low for cycles 0 to 3 and released 2 ns into cycle 4, the cycle of LO state 0. The model decides at
// PL (3.0 ns) and takes its charge at 7.5 ns; it reads its own plusargs (+params, +amp, +fin, +phase, +noise,
// +seed), which benches/seq.sh passes: a -6 dBFS tone (0.4 V) at 0.257169 fs, noise off.
//
// Each cycle from the release: the words tI and tQ must be known; s, ca and cb at P2's rise and at P2's fall
// against the table for the words as they stand, di and dq at P2's rise and just before the next P1's rise
// against the DAC's level. +cycles=N (default 4096) cycles are judged. The stream must move: a channel whose
// words take fewer than two levels leaves the check empty, and counts as a failure.
//
// Prints: failures_loop, cycles_loop, coverage_loop (state-and-word-pair combinations met, for the record:
// the model makes no bubble), levels_i_loop and levels_q_loop (levels met), and "seq_loop_tb done" last.

`timescale 1ns / 100fs

module seq_loop_tb;
  import seq_expect::*;

  localparam real T       = 15.0916;
  localparam real T_P1    = 7.0;
  localparam real T_P2R   = 7.5;
  localparam real T_P2F   = 14.4;
  localparam real T_READ  = T - 0.05;
  localparam int  REL     = 4;
  localparam int  MAXSHOW = 10;

  logic       clk = 1'b0, rst_n = 1'b0;
  wire  [2:0] tI, tQ;
  wire  [3:0] s;
  wire  [2:0] ca, cb;
  wire  [1:0] di, dq;

  qseq       seq   (.clk(clk), .rst_n(rst_n), .tI(tI), .tQ(tQ), .s(s), .ca(ca), .cb(cb), .di(di), .dq(dq));
  qmod_model model (.clk(clk), .rst_n(rst_n), .s(s), .ca(ca), .cb(cb), .tI(tI), .tQ(tQ));

  int failures = 0, shown = 0, cycles = 4096;
  bit seen[4][8][8];
  bit level_i[4], level_q[4];

  task automatic fail(input string what, input int c, input int n, input string got, input string want);
    failures++;
    if (shown < MAXSHOW) begin
      shown++;
      $display("seq_loop_tb: cycle %0d LO state %0d, tI=%b tQ=%b: %s is %s, expected %s", c, n % 4, tI, tQ, what,
               got, want);
    end
  endtask

  // an X or Z in the words (a reduction XOR is X then)
  function automatic bit words_unknown();
    words_unknown = (^{tI, tQ}) === 1'bx;
  endfunction

  task automatic check_selects(input int c, input int n);
    if (words_unknown()) fail("the model's word", c, n, "unknown", "known");
    else begin
      if (s !== exp_s(n)) fail("s", c, n, $sformatf("%b", s), $sformatf("%b", exp_s(n)));
      if (ca !== exp_ca(n, tI, tQ)) fail("ca", c, n, $sformatf("%b", ca), $sformatf("%b", exp_ca(n, tI, tQ)));
      if (cb !== exp_cb(n, tI, tQ)) fail("cb", c, n, $sformatf("%b", cb), $sformatf("%b", exp_cb(n, tI, tQ)));
    end
  endtask

  task automatic check_codes(input int c, input int n);
    if (words_unknown()) fail("the model's word", c, n, "unknown", "known");
    else begin
      if (di !== level(tI)) fail("di", c, n, $sformatf("%b", di), $sformatf("%b", level(tI)));
      if (dq !== level(tQ)) fail("dq", c, n, $sformatf("%b", dq), $sformatf("%b", level(tQ)));
    end
  endtask

  initial begin
    int covered, li, lq;
    void'($value$plusargs("cycles=%d", cycles));
    for (int c = 0; c < REL + cycles; c++) begin
      int n;
      n = c - REL;
      clk = 1'b1;
      #(2.0);
      if (c == REL) rst_n = 1'b1;
      #(T_P1 - 2.0);
      clk = 1'b0;
      #(T_P2R - T_P1);
      if (c >= REL) begin
        check_selects(c, n);
        check_codes(c, n);
        if (!words_unknown()) begin
          seen[n % 4][tI][tQ] = 1'b1;
          level_i[level(tI)] = 1'b1;
          level_q[level(tQ)] = 1'b1;
        end
      end
      #(T_P2F - T_P2R);
      if (c >= REL) check_selects(c, n);
      #(T_READ - T_P2F);
      if (c >= REL) check_codes(c, n);
      #(T - T_READ);
    end
    covered = 0;
    for (int n = 0; n < 4; n++)
      for (int i = 0; i < 8; i++)
        for (int q = 0; q < 8; q++) covered += seen[n][i][q];
    li = 0;
    lq = 0;
    for (int k = 0; k < 4; k++) begin
      li += level_i[k];
      lq += level_q[k];
    end
    if (li < 2 || lq < 2) begin
      $display("seq_loop_tb: the model's words took %0d levels in I and %0d in Q: no stream to judge", li, lq);
      failures++;
    end
    $display("failures_loop = %0d", failures);
    $display("cycles_loop = %0d", cycles);
    $display("coverage_loop = %0d", covered);
    $display("levels_i_loop = %0d", li);
    $display("levels_q_loop = %0d", lq);
    $display("seq_loop_tb done");
    $finish;
  end
endmodule
