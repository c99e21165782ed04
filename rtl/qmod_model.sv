// qmod_model: the real-number model of qmod's loop (specification, use case 3).
//
// The loop of architecture section 1 in its baseband form, as the drawn capacitors realise it, each channel
// k in {I, Q}, one cycle n (t = 0 at clk's rise; the delaying form of architecture section 4):
//
//   PL (3.0 ns)         tk[j]  = w2k > thr_j + off_kj,  thr = {-vlad_k, 0, +vlad_k}
//   P1 falls (7.0 ns)   array A samples u: unit j holds ua_j = u + eps_a (va_j' - u); array B holds ub_j = eps_b vb_j'
//   P2 (7.5 ns)         qA = sum_j C_Aj (ua_j - vref (2 ca[j] - 1)),  qB = sum_j C_Bj (ub_j - vref (2 cb[j] - 1))
//                       q1I = s0 qA + s1 qB - s2 qA - s3 qB,  q1Q = s0 qB - s1 qA - s2 qB + s3 qA   (down-mixing)
//                       w1k += q1k / CF1k + dw1k
//                       w2k += (C1k w1k - sum_j Cdkj vref (2 tk[j] - 1)) / CF2k + dw2k
//
// (va_j', vb_j': each unit's left-plate voltage in the last phase 2; "crossed" steering negates the charge.)
// qseq (rtl/qseq.sv, beside this model) turns tI/tQ and its LO state into s, ca and cb: the up-mixing. With
// the drawn units (300 fF in arrays A and B, 8 in CF1; 50 fF in stage 2, c1 = 5, CF2 = 7, DAC 3) the
// coefficients are b1' = sum C_A / CF1 = 3/8, c1' = C1 / CF2 = 5/7, a2' = sum Cd / CF2 = 3/7, and the
// thresholds +-vlad = +-vref 22/72: the published loop scaled for swing (architecture, "Scaling").
//
// Non-idealities, each beside the equation it touches (every one is off in tests/cases/ideal.params):
//   finite gain      w_new = (CF w_old + q) / (CF + (CF + Cin + cp) / A(w_old)), A from the table against output
//   settling         w_new = w_target - settle (w_target - w_old)
//   input memory     eps_a, eps_b above
//   offsets          dw1k (stage 1's whole unchopped offset), dw2k, the comparators' off_kj, the ladders' vlad_k
//   noise            n1_vrms at stage 1's input, n2_vrms at stage 2's input, Gaussian, seeded (+seed): an estimate
//
// Parameter map: each device group enters through one parameter, from one measurement (design review H2, F9).
// The model bench (tools/model_bench.py) makes every measurement at the corner; those marked "die" are taken in
// the one deck of a mismatch sample, so that one sample is one die.
//
//   parameter                   device group                                   measurement
//   vref                        VREFP - VREFN                                   the corner's vref (not measured)
//   ca0..ca2, cb0..cb2          arrays A and B, each unit (p and n sides)       die: the unit capacitances read in the deck
//   cf1i, cf1q                  CF1 of I and of Q (8 units a side)              die: the same read-out
//   c1i, c1q, cf2i, cf2q        stage 2's c1 and CF2, each channel              die: the same read-out
//   cdi0..cdi2, cdq0..cdq2      stage 2's DAC units, each channel               die: the same read-out
//   cp1, cp2                    stray capacitance at the virtual grounds        the extraction and the device list
//   ota1_a0, ota2_a0 (tables)   OTA1, OTA2: gain against differential output    the swing sweep (as benches/ota1_swing.sp)
//   settle1, settle2            OTA and switches: the step's unsettled part     the settling run (as benches/settle.sp)
//   eps_a, eps_b                IF switches and source; array B's reset         the tracking run (as benches/s1net_track.sp)
//   dw1i, dw1q                  OTA1's offset, steering injection, every        die: the clocked stage 1 at zero input
//                               charge the steering does not chop               (as benches/s1_offset.sp)
//   dw2i, dw2q                  OTA2 and stage 2's switches                     die: the same clocked deck
//   vlad_i, vlad_q              the ladders (rppd), systematic shift included   die: the comparators' search (as
//   offlo_*, offmid_*, offhi_*  each comparator with its front end                   benches/comp_offset.sp)
//   n1_vrms, n2_vrms            kT/C of the sampling capacitors, OTA noise      kT/C and .noise (an estimate)
//
// So the I/Q gain comes from cf1i, cf1q and the arrays' units only (the clocked stage-1 ratio, which holds
// the same capacitors, is a check in the bench, never a parameter), and no OTA1 offset is added beside dw1.
//
// Plusargs: +params=FILE (required; format: the model's contract, also in tests/cases/ideal.params), +amp=V
// (IF differential peak), +fin=F (IF frequency in fs), +phase=RAD, +noise=0|1, +seed=N.
// u(t) = amp sin(2 pi fin t / T + phase), t from cycle 0's clk rise: the whole-modulator bench's IF.

`timescale 1ns / 1fs

module qmod_model (
    input  logic       clk,     // P1: rises at the start of each cycle (period 15.0916 ns, high for 7.0 ns)
    input  logic       rst_n,   // active low, asynchronous: integrators held at zero while low
    input  logic [3:0] s,       // one-hot LO state from qseq (s[n] = 1 in state n)
    input  logic [2:0] ca,      // array A's reference bits from qseq (1: unit k's p side to VREFP)
    input  logic [2:0] cb,      // array B's reference bits from qseq
    output logic [2:0] tI,      // thermometer word of the I quantizer (tI[k] = 1: w2I above threshold k)
    output logic [2:0] tQ       // the same for Q
);

  localparam real T = 15.0916;         // ns, the sampling period (fs = 66.262 MHz)
  localparam real T_PL = 3.0;          // ns after clk: the comparators decide
  localparam real T_SAMPLE = 7.0;      // ns: P1 falls, array A holds the IF
  localparam real T_P2 = 7.5;          // ns: phase 2's charge transfer
  localparam real PI = 3.14159265358979323846;
  localparam int I = 0, Q = 1;

  // ---- the parameter file --------------------------------------------------------------------------------
  localparam int NSCALAR = 39;         // entries of one value
  localparam int NTAB = 2;             // tables: the last two names
  localparam int TAB0 = NSCALAR;
  localparam int NS = NSCALAR + NTAB;
  localparam int MAXROWS = 64;
  string NAMES [0:NS-1] = '{
      "vref", "ca0", "ca1", "ca2", "cb0", "cb1", "cb2", "cf1i", "cf1q", "c1i", "c1q", "cf2i", "cf2q",
      "cdi0", "cdi1", "cdi2", "cdq0", "cdq1", "cdq2", "cp1", "cp2", "settle1", "settle2", "eps_a", "eps_b",
      "dw1i", "dw1q", "dw2i", "dw2q", "vlad_i", "vlad_q", "offlo_i", "offmid_i", "offhi_i",
      "offlo_q", "offmid_q", "offhi_q", "n1_vrms", "n2_vrms", "ota1_a0", "ota2_a0"};

  real value [0:NS-1];
  int  seen [0:NS-1];
  real tab_x [0:NTAB-1][0:MAXROWS-1];  // ota1_a0, ota2_a0: output (V) against gain (V/V)
  real tab_a [0:NTAB-1][0:MAXROWS-1];
  int  rows [0:NTAB-1];
  string params;

  // ---- the circuit's quantities (SI units) ---------------------------------------------------------------
  real vref;
  real cu_a [0:2], cu_b [0:2];         // arrays A and B, each unit
  real cf1 [0:1], c1 [0:1], cf2 [0:1]; // CF1, c1, CF2 of each channel
  real cd [0:1][0:2];                  // stage 2's DAC units
  real cp1, cp2;                       // stray capacitance at stage 1's and stage 2's virtual grounds
  real settle1, settle2, eps_a, eps_b;
  real dw1 [0:1], dw2 [0:1];           // offset a cycle, stage 1 and stage 2
  real vlad [0:1];
  real off [0:1][0:2];                 // comparator offsets: lo, mid, hi
  real n1_vrms, n2_vrms;

  // ---- stimulus --------------------------------------------------------------------------------------------
  real amp = 0.0, fin = 0.25, phase = 0.0;
  int  noise = 0, seed = 1;

  // ---- state -----------------------------------------------------------------------------------------------
  real w1 [0:1], w2 [0:1];             // integrator outputs (V, differential)
  real ua [0:2], ub [0:2];             // each unit's sampled left-plate voltage (V)
  real va [0:2], vb [0:2];             // each unit's left-plate voltage in the last phase 2
  logic [2:0] t [0:1];                 // thermometer words

  assign tI = t[I];
  assign tQ = t[Q];

  // ---- reading -------------------------------------------------------------------------------------------

  function automatic bit is_number(input string w);
    int i, n, digits;
    n = w.len();
    i = 0;
    digits = 0;
    if (i < n && (w[i] == "+" || w[i] == "-")) i++;
    while (i < n && w[i] >= "0" && w[i] <= "9") begin i++; digits++; end
    if (i < n && w[i] == ".") begin
      i++;
      while (i < n && w[i] >= "0" && w[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < n && (w[i] == "e" || w[i] == "E")) begin
      i++;
      if (i < n && (w[i] == "+" || w[i] == "-")) i++;
      digits = 0;
      while (i < n && w[i] >= "0" && w[i] <= "9") begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == n;
  endfunction

  // A word as a finite real, or $fatal naming what it was for.
  function automatic real to_real(input string w, input string what);
    real x;
    if (!is_number(w)) $fatal(1, "qmod_model: %s: '%s' is not a number", what, w);
    x = w.atoreal();
    if (x != x || x > 1.0e300 || x < -1.0e300) $fatal(1, "qmod_model: %s: '%s' is not finite", what, w);
    return x;
  endfunction

  function automatic int index_of(input string name);
    for (int k = 0; k < NS; k++) if (NAMES[k] == name) return k;
    return -1;
  endfunction

  // One line of the file: 'name = value', or 'name = x y' for a table row; '#' starts a comment.
  task automatic read_line(input string line, input int number);
    string text, left, right, name, x, y, extra, where;
    int eq, k, r, n;
    real a, b;
    text = "";
    eq = -1;
    for (int i = 0; i < line.len() && line[i] != "#"; i++) begin
      if (line[i] == "=") begin
        if (eq >= 0) $fatal(1, "qmod_model: %s line %0d: two '=' in '%s'", params, number, line);
        eq = i;
      end
    end
    for (int i = 0; i < line.len() && line[i] != "#"; i++) text = {text, line.substr(i, i)};
    if ($sscanf(text, "%s", x) != 1) return;          // blank or comment only
    if (eq < 0) $fatal(1, "qmod_model: %s line %0d, entry '%s': not 'name = value': '%s'", params, number, x, text);
    left = text.substr(0, eq - 1);
    right = text.substr(eq + 1, text.len() - 1);
    if ($sscanf(left, "%s %s", name, extra) != 1)
      $fatal(1, "qmod_model: %s line %0d: no single name before '=': '%s'", params, number, text);
    where = $sformatf("%s line %0d, entry '%s'", params, number, name);
    k = index_of(name);
    if (k < 0) $fatal(1, "qmod_model: %s: unknown entry", where);
    n = $sscanf(right, "%s %s %s", x, y, extra);
    if (k < TAB0) begin
      if (n != 1) $fatal(1, "qmod_model: %s: one value expected, read '%s'", where, right);
      if (seen[k] > 0) $fatal(1, "qmod_model: %s: repeated entry", where);
      value[k] = to_real(x, where);
    end else begin
      if (n != 2) $fatal(1, "qmod_model: %s: a table row is 'x y', read '%s'", where, right);
      r = rows[k - TAB0];
      if (r >= MAXROWS) $fatal(1, "qmod_model: %s: more than %0d rows", where, MAXROWS);
      a = to_real(x, where);
      b = to_real(y, where);
      if (r > 0 && a <= tab_x[k - TAB0][r - 1])
        $fatal(1, "qmod_model: %s: x = %s does not increase", where, x);
      tab_x[k - TAB0][r] = a;
      tab_a[k - TAB0][r] = b;
      rows[k - TAB0] = r + 1;
    end
    seen[k]++;
  endtask

  task automatic read_params();
    int fd, number;
    string line;
    if (!$value$plusargs("params=%s", params)) $fatal(1, "qmod_model: +params=FILE is required");
    fd = $fopen(params, "r");
    if (fd == 0) $fatal(1, "qmod_model: can't read the parameter file '%s'", params);
    for (int k = 0; k < NS; k++) begin seen[k] = 0; value[k] = 0.0; end
    for (int k = 0; k < NTAB; k++) rows[k] = 0;
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      read_line(line, number);
    end
    $fclose(fd);
    for (int k = 0; k < NS; k++)
      if (seen[k] == 0) $fatal(1, "qmod_model: %s: missing entry '%s'", params, NAMES[k]);
    for (int k = 0; k < NTAB; k++)
      if (rows[k] < 2) $fatal(1, "qmod_model: %s: entry '%s': a table needs 2 or more rows", params, NAMES[TAB0 + k]);
  endtask

  function automatic real p(input string name);
    return value[index_of(name)];
  endfunction

  // A plusarg as a number, or its default when absent; a garbled value ends the run.
  function automatic real plusarg_real(input string name, input real default_value);
    string w;
    if (!$value$plusargs({name, "=%s"}, w)) return default_value;
    return to_real(w, {"+", name});
  endfunction

  // A plusarg as a count (digits only), or its default when absent; a garbled value ends the run.
  function automatic int plusarg_count(input string name, input int default_value);
    string w;
    if (!$value$plusargs({name, "=%s"}, w)) return default_value;
    if (w.len() == 0 || w.len() > 9) $fatal(1, "qmod_model: +%s: '%s' is not a count", name, w);
    for (int i = 0; i < w.len(); i++)
      if (w[i] < "0" || w[i] > "9") $fatal(1, "qmod_model: +%s: '%s' is not a count", name, w);
    return w.atoi();
  endfunction

  // ---- the circuit's laws ----------------------------------------------------------------------------------

  // OTA gain against its differential output: linear between the table's points, flat beyond its ends.
  function automatic real gain(input int which, input real w);
    int r;
    r = rows[which];
    if (w <= tab_x[which][0]) return tab_a[which][0];
    if (w >= tab_x[which][r - 1]) return tab_a[which][r - 1];
    for (int k = 1; k < r; k++)
      if (w <= tab_x[which][k])
        return tab_a[which][k - 1] + (tab_a[which][k] - tab_a[which][k - 1])
               * (w - tab_x[which][k - 1]) / (tab_x[which][k] - tab_x[which][k - 1]);
    return tab_a[which][r - 1];
  endfunction

  // A switched-capacitor integrator of finite gain a: charge q into CF, Cin (+ cp) at its virtual ground.
  function automatic real integrate(input real w, input real q, input real cf, input real cin, input real a);
    return (cf * w + q) / (cf + (cf + cin) / a);
  endfunction

  // Incomplete settling: a fraction of the step is left at the end of phase 2.
  function automatic real settled(input real target, input real w, input real fraction);
    return target - fraction * (target - w);
  endfunction

  // A Gaussian draw of unit variance (Box-Muller on the seeded $random).
  function automatic real gauss();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  function automatic real level(input logic bit_k);    // a unit's reference, differential
    return vref * (2.0 * bit_k - 1.0);
  endfunction

  // ---- start -------------------------------------------------------------------------------------------------
  initial begin
    read_params();
    vref = p("vref");
    cu_a = '{p("ca0"), p("ca1"), p("ca2")};
    cu_b = '{p("cb0"), p("cb1"), p("cb2")};
    cf1 = '{p("cf1i"), p("cf1q")};
    c1 = '{p("c1i"), p("c1q")};
    cf2 = '{p("cf2i"), p("cf2q")};
    cd[I][0] = p("cdi0");
    cd[I][1] = p("cdi1");
    cd[I][2] = p("cdi2");
    cd[Q][0] = p("cdq0");
    cd[Q][1] = p("cdq1");
    cd[Q][2] = p("cdq2");
    cp1 = p("cp1");
    cp2 = p("cp2");
    settle1 = p("settle1");
    settle2 = p("settle2");
    eps_a = p("eps_a");
    eps_b = p("eps_b");
    dw1 = '{p("dw1i"), p("dw1q")};
    dw2 = '{p("dw2i"), p("dw2q")};
    vlad = '{p("vlad_i"), p("vlad_q")};
    off[I][0] = p("offlo_i");
    off[I][1] = p("offmid_i");
    off[I][2] = p("offhi_i");
    off[Q][0] = p("offlo_q");
    off[Q][1] = p("offmid_q");
    off[Q][2] = p("offhi_q");
    n1_vrms = p("n1_vrms");
    n2_vrms = p("n2_vrms");
    // Laws the circuit can't break: positive capacitors and gains, fractions of magnitude below 1 (a negative
    // settle is an overshoot).
    for (int k = index_of("ca0"); k <= index_of("cdq2"); k++)
      if (value[k] <= 0.0) $fatal(1, "qmod_model: %s: entry '%s' = %g is not a capacitance", params, NAMES[k], value[k]);
    if (vref <= 0.0) $fatal(1, "qmod_model: %s: entry 'vref' = %g is not positive", params, vref);
    if (cp1 < 0.0 || cp2 < 0.0) $fatal(1, "qmod_model: %s: entry 'cp1' or 'cp2' is negative", params);
    for (int k = index_of("settle1"); k <= index_of("eps_b"); k++)
      if (value[k] <= -1.0 || value[k] >= 1.0)
        $fatal(1, "qmod_model: %s: entry '%s' = %g is not a fraction of magnitude below 1", params, NAMES[k], value[k]);
    if (n1_vrms < 0.0 || n2_vrms < 0.0) $fatal(1, "qmod_model: %s: entry 'n1_vrms' or 'n2_vrms' is negative", params);
    for (int k = 0; k < NTAB; k++)
      for (int r = 0; r < rows[k]; r++)
        if (tab_a[k][r] <= 0.0)
          $fatal(1, "qmod_model: %s: entry '%s': gain %g at %g V is not positive", params, NAMES[TAB0 + k], tab_a[k][r], tab_x[k][r]);
    // What the model was given, one line a parameter (the runner prints them as 'name = value').
    for (int k = 0; k < NSCALAR; k++) $display("qmod_model: param %s = %.10g", NAMES[k], value[k]);
    for (int k = 0; k < NTAB; k++)
      for (int r = 0; r < rows[k]; r++) $display("qmod_model: param %s = %.10g %.10g", NAMES[TAB0 + k], tab_x[k][r], tab_a[k][r]);
    amp = plusarg_real("amp", 0.0);
    fin = plusarg_real("fin", 0.25);
    phase = plusarg_real("phase", 0.0);
    noise = plusarg_count("noise", 0);
    seed = plusarg_count("seed", 1);
    if (noise > 1) $fatal(1, "qmod_model: +noise=%0d: 0 or 1", noise);
    $display("qmod_model: stimulus amp = %.10g V, fin = %.10g fs, phase = %.10g rad", amp, fin, phase);
    if (noise)
      $display("qmod_model: noise on (seed %0d): n1_vrms = %.4g V at stage 1's input, n2_vrms = %.4g V at stage 2's, a cycle: an estimate (kT/C and the OTAs' .noise)",
               seed, n1_vrms, n2_vrms);
    else
      $display("qmod_model: noise off");
  end

  initial begin
    w1 = '{0.0, 0.0};
    w2 = '{0.0, 0.0};
    va = '{0.0, 0.0, 0.0};
    vb = '{0.0, 0.0, 0.0};
    t[I] = 3'b000;
    t[Q] = 3'b000;
  end

  // ---- one cycle ---------------------------------------------------------------------------------------------

  // PL: each comparator against its threshold (the ladder's tap) and its own offset.
  task decide();
    for (int k = 0; k < 2; k++) begin
      t[k][0] = w2[k] > -vlad[k] + off[k][0];
      t[k][1] = w2[k] > 0.0 + off[k][1];
      t[k][2] = w2[k] > +vlad[k] + off[k][2];
    end
  endtask

  // P1 falls: array A holds the IF, less what its left plates kept of the last reference; array B was reset to
  // VREFN on both sides (0 V differential) and keeps eps_b of its last reference.
  task sample();
    real u;
    u = amp * $sin(2.0 * PI * fin * $realtime / T + phase);
    for (int j = 0; j < 3; j++) begin
      ua[j] = u + eps_a * (va[j] - u);
      ub[j] = 0.0 + eps_b * (vb[j] - 0.0);
    end
  endtask

  // Phase 2: both arrays on their references, steered by the LO state; stage 2 takes w1 and its own DAC.
  task transfer();
    real qa, qb, sum_a, sum_b, q1 [0:1], cin1 [0:1], q2, target;
    real w1_old [0:1], s0, s1, s2, s3;
    if ((^{s, ca, cb}) === 1'bx) $fatal(1, "qmod_model: s, ca or cb unknown in phase 2 at %.3f ns", $realtime);
    s0 = s[0]; s1 = s[1]; s2 = s[2]; s3 = s[3];                             // each steering switch, 0 or 1
    qa = 0.0; qb = 0.0; sum_a = 0.0; sum_b = 0.0;
    for (int j = 0; j < 3; j++) begin
      qa += cu_a[j] * (ua[j] - level(ca[j]));                               // array A, unit j
      qb += cu_b[j] * (ub[j] - level(cb[j]));                               // array B, unit j
      sum_a += cu_a[j];
      sum_b += cu_b[j];
    end
    q1[I] = s0 * qa + s1 * qb - s2 * qa - s3 * qb;                          // down-mixing: straight +, crossed -
    q1[Q] = s0 * qb - s1 * qa - s2 * qb + s3 * qa;
    cin1[I] = (s0 + s2) * sum_a + (s1 + s3) * sum_b;                        // the array at each virtual ground
    cin1[Q] = (s1 + s3) * sum_a + (s0 + s2) * sum_b;
    w1_old[I] = w1[I];
    w1_old[Q] = w1[Q];
    for (int k = 0; k < 2; k++) begin
      // stage 1: w1 += q1 / CF1 + dw1
      q1[k] += cf1[k] * dw1[k];                                             // the whole unchopped stage-1 offset
      if (noise) q1[k] += cin1[k] * n1_vrms * gauss();                      // noise at stage 1's input
      target = integrate(w1[k], q1[k], cf1[k], cin1[k] + cp1, gain(0, w1[k]));   // finite gain at w1_old
      w1[k] = settled(target, w1[k], settle1);                              // incomplete settling
      // stage 2: w2 += (C1 w1_old - sum Cd vref (2 t - 1)) / CF2 + dw2
      q2 = c1[k] * w1_old[k];
      for (int j = 0; j < 3; j++) q2 -= cd[k][j] * level(t[k][j]);          // stage 2's DAC: the channel's own bits
      q2 += cf2[k] * dw2[k];                                                // stage 2's offset
      if (noise) q2 += c1[k] * n2_vrms * gauss();                           // noise at stage 2's input
      target = integrate(w2[k], q2, cf2[k], c1[k] + cd[k][0] + cd[k][1] + cd[k][2] + cp2, gain(1, w2[k]));
      w2[k] = settled(target, w2[k], settle2);
    end
    for (int j = 0; j < 3; j++) begin
      va[j] = level(ca[j]);                                                 // input memory: the last references
      vb[j] = level(cb[j]);
    end
  endtask

  always @(negedge rst_n) begin
    w1 = '{0.0, 0.0};
    w2 = '{0.0, 0.0};
  end

  always @(posedge clk) begin
    #(T_PL) decide();                         // the comparators decide while reset too (w2 = 0 then)
    #(T_SAMPLE - T_PL) if (rst_n) sample();
    #(T_P2 - T_SAMPLE) if (rst_n) transfer();  // integrators held at zero while rst_n is low
  end

endmodule
