#!/bin/sh
# seq: the sequencer's self-checking bench and reset test, in Icarus (iverilog -g2012, vvp).
#   1. rtl/qseq.sv mapped onto sg13g2_stdcell by tools/qseq_spice.py (the Yosys mapping whose transistors the
#      modulator's benches simulate); its gate-level Verilog is simulated with the kit's Verilog cell models.
#   2. benches/seq_tb.sv on the RTL and on the mapped netlist: the reset test and the directed stimulus (every
#      LO state with every pair of 3-bit words).
#   3. benches/seq_loop_tb.sv: qseq in the loop with the real-number model (rtl/qmod_model.sv), a -6 dBFS tone
#      (0.4 V differential peak) at 0.257169 fs, noise off, 4096 cycles, on the model's ideal parameter file
#      (SEQ_PARAMS, default tests/cases/ideal.params).
# Prints each run's figures, and:
#   unknowns  = X or Z output bits after reset's release, the RTL's and the netlist's
#   coverage  = state-and-word-pair combinations that the directed stimulus met, the fewer of the two (256)
#   coverage_missing = the combinations missed, both summed (each is also a failure)
#   failures  = the directed stimulus' failures on the RTL and on the netlist, plus the loop's (last)
# A run that can't be built or doesn't end with its "done" line, or a missing figure, stops the bench with a
# non-zero exit and no summed figure. Works in $SIGNOFF_DIR (default build/seq).
set -eu

ROOT=$(pwd)
DIR=${SIGNOFF_DIR:-$ROOT/build/seq}
PARAMS=${SEQ_PARAMS:-$ROOT/tests/cases/ideal.params}
: "${PDK_ROOT:?seq: PDK_ROOT is not set}"
CELLS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$DIR"

die() { echo "seq: $*" >&2; exit 1; }

# one integer figure NAME from LOG, printed once
fig() {
  v=$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$1")
  case "$v" in ''|*[!0-9]*) die "no single figure $2 in $1" ;; esac
  echo "$v"
}

# compile (LOG, OUT, sources...), then run (LOG, VVP, plusargs...) to its "done" line
build() {
  log=$1 out=$2; shift 2
  iverilog -g2012 -Wall -o "$out" "$@" > "$log" 2>&1 || { cat "$log" >&2; die "iverilog failed ($log)"; }
}
run() {
  log=$1 done=$2 vvp=$3; shift 3
  vvp -n "$vvp" "$@" > "$log" 2>&1 || { cat "$log" >&2; die "vvp failed ($log)"; }
  grep -q "^$done\$" "$log" || { cat "$log" >&2; die "the run did not finish ($log)"; }
  # the bench's own lines only (the model reports its parameters in the log)
  names='failures|unknowns|unknowns_before_reset|coverage|coverage_missing|cycles|levels_[iq]'
  grep -E "^seq_(loop_)?tb[ :]|^($names)_(rtl|gate|loop) = " "$log" | grep -v "^$done\$" || true
}

# 1. the mapped netlist
python3 "$ROOT/tools/qseq_spice.py" "$DIR/qseq.spice" "$DIR/qseq_gate.v" > "$DIR/map.log" 2>&1 \
  || { cat "$DIR/map.log" >&2; die "the mapping failed"; }

# 2. reset test and directed stimulus, RTL and netlist
build "$DIR/build_rtl.log" "$DIR/seq_rtl.vvp" benches/seq_expect.sv benches/seq_tb.sv rtl/qseq.sv
build "$DIR/build_gate.log" "$DIR/seq_gate.vvp" benches/seq_expect.sv benches/seq_tb.sv "$DIR/qseq_gate.v" \
  "$CELLS/sg13g2_stdcell.v" "$CELLS/sg13g2_udp.v"
run "$DIR/seq_rtl.log" "seq_tb rtl done" "$DIR/seq_rtl.vvp" +tag=rtl
run "$DIR/seq_gate.log" "seq_tb gate done" "$DIR/seq_gate.vvp" +tag=gate

f_rtl=$(fig "$DIR/seq_rtl.log" failures_rtl)
f_gate=$(fig "$DIR/seq_gate.log" failures_gate)
u_rtl=$(fig "$DIR/seq_rtl.log" unknowns_rtl)
u_gate=$(fig "$DIR/seq_gate.log" unknowns_gate)
c_rtl=$(fig "$DIR/seq_rtl.log" coverage_rtl)
c_gate=$(fig "$DIR/seq_gate.log" coverage_gate)
m_rtl=$(fig "$DIR/seq_rtl.log" coverage_missing_rtl)
m_gate=$(fig "$DIR/seq_gate.log" coverage_missing_gate)
echo "unknowns = $((u_rtl + u_gate))"
echo "coverage = $((c_rtl < c_gate ? c_rtl : c_gate))"
echo "coverage_missing = $((m_rtl + m_gate))"

# 3. the loop with the model
[ -f rtl/qmod_model.sv ] || die "rtl/qmod_model.sv is missing: the loop can't run"
[ -r "$PARAMS" ] || die "the model's parameter file $PARAMS is missing"
build "$DIR/build_loop.log" "$DIR/seq_loop.vvp" benches/seq_expect.sv benches/seq_loop_tb.sv rtl/qseq.sv \
  rtl/qmod_model.sv
run "$DIR/seq_loop.log" "seq_loop_tb done" "$DIR/seq_loop.vvp" "+params=$PARAMS" +amp=0.4 +fin=0.257169 \
  +phase=0 +noise=0 +seed=1 +cycles=4096

f_loop=$(fig "$DIR/seq_loop.log" failures_loop)
echo "failures = $((f_rtl + f_gate + f_loop))"
