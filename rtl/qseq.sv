// qseq: the quarter-rate sequencer of qmod.
//
// It runs the steering table of the architecture (section 1): a 2-bit Gray counter holds the LO state
// n mod 4; a decode of gates gives the one-hot state s, which the switch drivers gate with phase 2 onto
// the steering switches of arrays A and B; a combinational code select picks, from the comparators'
// thermometer bits, the code that each array's reference switches take in phase 2 (the upconversion
// mixer: the I code with the sign of cos, or the Q code with the sign of -sin); and it gives the binary
// codes of the comparators' held decisions (the DAC's level: the number of ones in each thermometer word).
//
// Clocking: clk is phase 1 (high for the first 7 ns of each cycle). The counter advances on its rise, so
// s settles early in phase 1. The comparators decide at PL, 3 ns into phase 1, and their SR latches hold
// tI/tQ until the next decision, so ca and cb settle within phase 1 (the dac_in_time row measures what is
// left of it at the slow corner) and are still when phase 2 gates them onto the switches.
// rst_n is asynchronous, active low.
//
// Why so few registers: this netlist runs on transistors in every whole-modulator simulation, where each
// flip-flop is 32 PSP instances evaluated at every Newton iteration. The counter needs two flip-flops. The
// steering needs none: the Gray count changes one bit a cycle, so a two-input decode of it does not
// glitch, and phase 2 gates it anyway. The output codes need none either: each comparator's SR latch holds
// its decision from one PL to the next, so di and dq change once a cycle, in phase 1 after PL's rise
// (latest at the slow corner), and are still from then until the next PL (sample them at P1's rise).
//
//   n  g   s     A: code, goes to   B: code, goes to
//   0  00  0001  +vI, I straight    +vQ, Q straight
//   1  01  0010  -vQ, Q crossed     +vI, I straight
//   2  11  0100  -vI, I crossed     -vQ, Q crossed
//   3  10  1000  +vQ, Q straight    -vI, I crossed
//
// A negated code is the inverted thermometer word (each unit's reference swapped).

module qseq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] tI,      // thermometer bits of the I quantizer: tI[k] = 1 above threshold k
    input  logic [2:0] tQ,      // the same for Q
    output logic [3:0] s,       // one-hot LO state: s[n] = 1 in state n (the steering of the table above)
    output logic [2:0] ca,      // array A's reference bits (1: p side to VREFP)
    output logic [2:0] cb,      // array B's reference bits
    output logic [1:0] di,      // I code, offset binary (11 = +vref), of the last decision
    output logic [1:0] dq       // Q code
);

  // LO state as a Gray count: 00, 01, 11, 10.
  logic [1:0] g;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) g <= 2'b00;
    else        g <= {g[0], ~g[1]};
  end

  // One-hot state: one gate a state.
  assign s[0] = ~g[1] & ~g[0];
  assign s[1] = ~g[1] &  g[0];
  assign s[2] =  g[1] &  g[0];
  assign s[3] =  g[1] & ~g[0];

  // Code select: A takes I in states 0 and 2 (g[1] = g[0]), negated in states 1 and 2 (g[0]);
  // B takes the other channel, negated in states 2 and 3 (g[1]).
  logic a_takes_i;
  assign a_takes_i = ~(g[1] ^ g[0]);
  assign ca = (a_takes_i ? tI : tQ) ^ {3{g[0]}};
  assign cb = (a_takes_i ? tQ : tI) ^ {3{g[1]}};

  // Code of a decision: the level that the DAC feeds back, the number of ones in the thermometer word
  // (each unit of an array takes its own bit), as offset binary: 000 -> 00, 001 -> 01, 011 -> 10, 111 -> 11.
  // A bubble (a comparator out of order) reads as the DAC's level too: 010 and 100 -> 01, 101 and 110 -> 10
  // (design review G11: a bubble-corrected decode would give codes that the loop did not feed back).
  // The count's high bit is the majority of the three bits, its low bit their parity.
  function automatic logic [1:0] to_binary(input logic [2:0] t);
    to_binary = {(t[0] & t[1]) | (t[1] & t[2]) | (t[0] & t[2]), t[0] ^ t[1] ^ t[2]};
  endfunction

  assign di = to_binary(tI);
  assign dq = to_binary(tQ);

endmodule
