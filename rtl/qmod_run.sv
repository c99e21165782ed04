// qmod_run: the run top of qmod's real-number model: the bench's clock and reset, the sequencer qseq and the
// loop qmod_model, and the record of output codes.
//
// Timing as the whole-modulator bench (benches/mod_fixture.inc): cycle n starts at n T with clk's rise (P1,
// high for 7.0 ns); rst_n is low for cycles 0 to 3 and released 2 ns into cycle 4. The codes di and dq (the
// DAC's level, offset binary 0..3) are read 10 ns into each recorded cycle, after that cycle's decision at PL.
//
// Plusargs (besides the model's: +params, +amp, +fin, +phase, +noise, +seed):
//   +codes=FILE     required: one line a recorded cycle, 'n di dq', n from 0 at the first recorded cycle
//   +warmup=N       the first recorded cycle, counted from cycle 0 (default 8, as the whole-modulator bench)
//   +cycles=N       recorded cycles (default 8192)
//   +trace=FILE     optional: one line a recorded cycle, 'n tI tQ s ca cb' as binary strings, read with the codes
//                   (s, ca and cb are then those of that cycle's phase 2)

`timescale 1ns / 1fs

module qmod_run;

  localparam real T = 15.0916;          // ns (fs = 66.262 MHz)
  localparam real T_P1 = 7.0;           // ns: P1 high
  localparam real T_READ = 10.0;        // ns after clk: the codes are read

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;            // falls at time 0 (below), so that the registers see reset's edge
  logic [3:0] s;
  logic [2:0] ca, cb, tI, tQ;
  logic [1:0] di, dq;

  qseq u_seq (.clk(clk), .rst_n(rst_n), .tI(tI), .tQ(tQ), .s(s), .ca(ca), .cb(cb), .di(di), .dq(dq));
  qmod_model u_model (.clk(clk), .rst_n(rst_n), .s(s), .ca(ca), .cb(cb), .tI(tI), .tQ(tQ));

  string codes_file, trace_file;
  int    warmup = 8, cycles = 8192;
  int    fd_codes = 0, fd_trace = 0;

  function automatic int count(input string name, input int default_value);
    string w;
    if (!$value$plusargs({name, "=%s"}, w)) return default_value;
    if (w.len() == 0 || w.len() > 9) $fatal(1, "qmod_run: +%s: '%s' is not a count", name, w);
    for (int i = 0; i < w.len(); i++)
      if (w[i] < "0" || w[i] > "9") $fatal(1, "qmod_run: +%s: '%s' is not a count", name, w);
    return w.atoi();
  endfunction

  initial begin
    if (!$value$plusargs("codes=%s", codes_file)) $fatal(1, "qmod_run: +codes=FILE is required");
    warmup = count("warmup", 8);
    cycles = count("cycles", 8192);
    if (cycles < 1) $fatal(1, "qmod_run: +cycles=%0d: at least one cycle", cycles);
    fd_codes = $fopen(codes_file, "w");
    if (fd_codes == 0) $fatal(1, "qmod_run: can't write the codes file '%s'", codes_file);
    $fwrite(fd_codes, "# n di dq (offset binary: 3 = +vref); warm-up %0d cycles\n", warmup);
    if ($value$plusargs("trace=%s", trace_file)) begin
      fd_trace = $fopen(trace_file, "w");
      if (fd_trace == 0) $fatal(1, "qmod_run: can't write the trace file '%s'", trace_file);
      $fwrite(fd_trace, "# n tI tQ s ca cb\n");
    end
    // The record.
    #(warmup * T + T_READ);
    for (int n = 0; n < cycles; n++) begin
      if ((^{di, dq}) === 1'bx) $fatal(1, "qmod_run: cycle %0d: the codes are unknown (di %b, dq %b)", n, di, dq);
      $fwrite(fd_codes, "%0d %0d %0d\n", n, di, dq);
      if (fd_trace) $fwrite(fd_trace, "%0d %b %b %b %b %b\n", n, tI, tQ, s, ca, cb);
      #(T);
    end
    $fclose(fd_codes);
    if (fd_trace) $fclose(fd_trace);
    $finish;
  end

  // The clock: cycle n from n T (the first rise after every process has started).
  initial begin
    #0;
    forever begin
      clk = 1'b1;
      #(T_P1) clk = 1'b0;
      #(T - T_P1);
    end
  end

  // Reset: low for cycles 0 to 3, released 2 ns into cycle 4.
  initial begin
    #0 rst_n = 1'b0;
    #(4 * T + 2.0) rst_n = 1'b1;
  end

endmodule
