# Sign-off slack of the routed sequencer

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# print the worst slack of each corner and check
foreach corner {slow fast} {
    foreach {check path} {setup max hold min} {
        set slack [sta::worst_slack -scene $corner -$path]
        puts [format "slack %s %s %.4f" $corner $check $slack]
        report_checks -path_delay $path -scenes $corner -format full_clock_expanded -digits 3
    }
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# count antenna violations of the final routing
puts "antenna [check_antennas]"
