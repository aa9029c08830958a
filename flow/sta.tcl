# ----------------------------------------------------------------------------
# sta.tcl   routed FSM timed at one Liberty corner
# ----------------------------------------------------------------------------

read_liberty $::env(FLOW_STA_LIBERTY)
read_verilog $::env(FLOW_STA_NETLIST)
link_design cal_fsm
read_sdc $::env(FLOW_STA_SDC)
set_propagated_clock [all_clocks]

# The SDC sets the same derate for the flow's repairs. It is set again here
# so that the figures never rest on the SDC keeping it.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set sta_recovery_removal_checks_enabled 1

read_spef $::env(FLOW_STA_SPEF)

# ----------------------------------------------------------------------------
# Constraint check
# ----------------------------------------------------------------------------

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# ----------------------------------------------------------------------------
# Parasitic annotation
# ----------------------------------------------------------------------------
# The clock tree's dummy loads drive no net, so only drivers of a net count.

with_output_to_variable annotation {
    report_parasitic_annotation -report_unannotated
}
set unannotated 0
foreach line [split $annotation "\n"] {
    if {[regexp {^ (\S+)$} $line -> pin]} {
        if {[[get_pins $pin] net] ne "NULL"} {
            puts "unannotated driver $pin"
            incr unannotated
        }
    }
}
puts "unannotated_driven_nets $unannotated"

# ----------------------------------------------------------------------------
# Paths and worst slack
# ----------------------------------------------------------------------------

report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "timing report end"
