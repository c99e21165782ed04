# qseq: the loop's own timing (architecture section 4). Times in ns from P1's rise at the clk pin; the bench
# phases: P1 high 0 to 7.0, PL 3.0 to 7.0, P2 7.5 to 14.4 (its fall's midpoint), period 15.0916 (fs = 66.262 MHz).
# The decision times come from the comparator bench's deck (benches/comp.sp: the zero-threshold comparator
# through its front end and SR latch, 30 fF on q; schematic), run on copies of the deck that signoff writes
# for `signoff sim signoff/qmod.toml comp --corner slow|fast`, with measures of phl's and q's absolute times
# added: at slow, phl (PL through clkbuf) at 3.258 and q at 4.062 after P1's rise for the bench's 1 mV
# decision (t_dec_ns 0.803, the slowest); at fast, with the input changed to +-0.3 V every cycle, phl at
# 3.158 and q 0.124 later (rising; 0.170 falling), at 3.282, the earliest.

# (the flow reads the period for synthesis from the first `set clk_period` line)
set clk_period 15.0916

# P1 is the sequencer's clock (clkbuf's ph1 rail); P2 is phase 2, which the switch drivers (swdrv) gate the
# selects with: a virtual clock of the same period, rising at 7.5 and falling at 14.4.
create_clock -name P1 -period $clk_period -waveform {0 7.0} [get_ports clk]
create_clock -name P2 -period $clk_period -waveform {7.5 14.4}

# The comparators' SR latches: tI and tQ change once a cycle, after PL's decision: at the latest 4.062 (slow,
# 1 mV), rounded up; at the earliest 3.282 (fast, 0.3 V), rounded down to take away ph1's own clkbuf delay
# (the bench times q from P1's source, the sequencer sees ph1 after clkbuf).
set t_dec_late  4.1
set t_dec_early 3.1
set_input_delay -clock P1 -max $t_dec_late  [get_ports {tI[*] tQ[*]}]
set_input_delay -clock P1 -min $t_dec_early [get_ports {tI[*] tQ[*]}]

# rst_n is released 2 ns into phase 1 (the modulator's bench).
set_input_delay -clock P1 2.0 [get_ports rst_n]

# s, ca and cb go to swdrv, whose NAND and inverter gate them with phase 2: due at P2's rise less swdrv's
# delay, held until P2's fall plus swdrv's delay. swdrv's delay: 0.5, two gate edges of its budget at slow
# (0.15 to 0.2 each, spice/swdrv.spice), rounded up (an estimate, not a measurement); the same figure makes
# the hold window longer by as much.
set t_swdrv 0.5
set_output_delay -clock P2 -max $t_swdrv [get_ports {s[*] ca[*] cb[*]}]
set_output_delay -clock P2 -clock_fall -min [expr {-$t_swdrv}] -add_delay [get_ports {s[*] ca[*] cb[*]}]

# di and dq are read at P1's rise (the comparators' decision of the cycle before).
set_output_delay -clock P1 -max 0 [get_ports {di[*] dq[*]}]
set_output_delay -clock P1 -min 0 [get_ports {di[*] dq[*]}]

# Drivers and loads: the comparators' SR latches and clkbuf's ph1 rail drive the inputs (a buffer of the
# library stands in); each output drives about 200 um of wire and swdrv's gate inputs, 30 fF (the comparator
# bench's load on q).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.030 [all_outputs]

# 5% derate, early and late, on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
