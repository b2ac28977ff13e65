# sbq_clkdiv slack at one corner

# Run from the project's root as
#   CORNER=slow WORK=build/clkdiv sta -no_splash -exit flow/sta.tcl
# Each corner is loaded alone, because a session with both mixes their latencies.

set corner $env(CORNER)
set results $env(WORK)/results/sky130hd/sbq_clkdiv/base

# pick the corner's Liberty, as SLOW_LIB_FILES and FAST_LIB_FILES in config.mk
set libraries {
    slow sky130_fd_sc_hd__ss_n40C_1v60.lib
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib
}
if {![dict exists $libraries $corner]} {
    puts stderr "sta: unknown corner $corner"
    exit 1
}
set liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/[dict get $libraries $corner]

# read the routed design
puts "sta: $corner corner from $liberty"
read_liberty $liberty
read_verilog $results/6_final.v
link_design sbq_clkdiv
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc

# derate cell and net delays by 5 %
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# judge the reset's recovery and removal too
set sta_recovery_removal_checks_enabled 1

# stop on an unclocked register or an unconstrained endpoint
if {![check_setup -verbose -no_clock -unconstrained_endpoints -loops]} {
    puts stderr "sta: constraints leave part of the design untimed"
    exit 1
}

# print the worst paths, then the figures
report_checks -path_delay max -format end -group_path_count 3
report_checks -path_delay min -format end -group_path_count 3
report_checks -path_delay min -fields {slew capacitance fanout}

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach value [list $setup $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        puts stderr "sta: no timed path ($value)"
        exit 1
    }
}
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
