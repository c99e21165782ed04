# The routed qseq's timing at the flow's two Liberty corners (sg13g2_stdcell slow 1.08 V 125 C and fast
# 1.32 V -40 C), with the RCX parasitics of the final layout and the SDC's 5% derate; clocks propagated
# through the built tree. Prints setup and hold slack at each corner (recovery and removal included:
# worst_slack takes every check of its kind) and slack_ns, the worst of the four. Fails (exit 1, no slack_ns)
# when check_setup finds a problem (an unclocked register, a port with no delay, an unconstrained endpoint,
# a loop), or when a signal port has no setup or no hold check. Run by flow/run.sh (QSEQ_RESULTS: the
# flow's results folder, QSEQ_PLATFORM: the platform's folder, QMOD_ROOT: the project).
set results $::env(QSEQ_RESULTS)
set lib $::env(QSEQ_PLATFORM)/lib

define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(QMOD_ROOT)/flow/qseq.sdc
set_propagated_clock [get_clocks P1]
read_spef $results/6_final.spef

# every endpoint and port constrained
if {![check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay -no_clock -loops]} {
  puts "slack: check_setup found unconstrained paths"
  exit 1
}
foreach port [get_ports *] {
  if {[get_property $port direction] ni {input output}} continue
  foreach kind {slack_max slack_min} {
    if {[get_property $port $kind] eq "INF"} {
      puts "slack: port [get_full_name $port] has no [expr {$kind eq {slack_max} ? {setup} : {hold}}] check"
      exit 1
    }
  }
}

set worst ""
foreach corner {slow fast} {
  foreach {kind flag} {setup max hold min} {
    report_checks -corner $corner -path_delay $flag -group_path_count 3 -format end
    report_checks -corner $corner -path_delay $flag -format full_clock_expanded -digits 3
    set s [worst_slack -corner $corner -$flag]
    puts [format "%s_%s_ns = %.4f" $kind $corner $s]
    if {$worst eq "" || $s < $worst} { set worst $s }
  }
}
puts [format "slack_ns = %.4f" $worst]
