// seq_expect: what the sequencer must give, taken from the steering table of the architecture (section 1,
// "From the behavioural model to switched capacitors") and from the DAC's level (design review G11), never from
// rtl/qseq.sv. The benches seq_tb and seq_loop_tb judge qseq against these functions.
//
//   n mod 4 | A: left plates in phase 2 | B: left plates in phase 2
//   0       | +vI                       | +vQ
//   1       | -vQ                       | +vI
//   2       | -vI                       | -vQ
//   3       | +vQ                       | -vI
//
// n is the LO state: the cycles since reset's release, mod 4 (state 0 in the cycle of the release). A code is
// a thermometer word (one bit a unit of the array); "-" swaps each unit's VREFP and VREFN, so a negated code is
// the inverted word. The output code of a channel is the level that its DAC fed back: the number of ones in
// its thermometer word, offset binary 0..3.

package seq_expect;

  // The table, a row a state: which channel each array takes (1: I, 0: Q) and its sign (1: +, 0: -).
  localparam logic [3:0] A_TAKES_I = 4'b0101;   // bit n: states 0 and 2 take vI, states 1 and 3 vQ
  localparam logic [3:0] A_PLUS    = 4'b1001;   // states 0 and 3 +, states 1 and 2 -
  localparam logic [3:0] B_TAKES_I = 4'b1010;   // states 1 and 3 take vI, states 0 and 2 vQ
  localparam logic [3:0] B_PLUS    = 4'b0011;   // states 0 and 1 +, states 2 and 3 -

  function automatic logic [3:0] exp_s(input int n);
    exp_s = 4'b0001 << (n % 4);
  endfunction

  function automatic logic [2:0] code(input logic takes_i, input logic plus, input logic [2:0] ti,
                                      input logic [2:0] tq);
    logic [2:0] word;
    word = takes_i ? ti : tq;
    code = plus ? word : ~word;
  endfunction

  function automatic logic [2:0] exp_ca(input int n, input logic [2:0] ti, input logic [2:0] tq);
    exp_ca = code(A_TAKES_I[n % 4], A_PLUS[n % 4], ti, tq);
  endfunction

  function automatic logic [2:0] exp_cb(input int n, input logic [2:0] ti, input logic [2:0] tq);
    exp_cb = code(B_TAKES_I[n % 4], B_PLUS[n % 4], ti, tq);
  endfunction

  // The DAC's level: the number of ones in the word (bubbles included: 010 is one unit on VREFP, level 1).
  function automatic logic [1:0] level(input logic [2:0] t);
    int ones;
    ones = 0;
    for (int k = 0; k < 3; k++) ones += (t[k] === 1'b1);
    level = ones[1:0];
  endfunction

endpackage
