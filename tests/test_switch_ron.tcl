# ============================================================================
# test_switch_ron.tcl    tests of the switch on-resistance figure
# ============================================================================

source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. tcl switch_ron.tcl]
set cases [file join [file dirname [info script]] cases]

proc write_case {name text} {
    set path [file join [file dirname [info script]] .. build tests $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# join_2 drops 4.5 mV against 0.3 V across its unit, the worst at 1.5 %
set result [switch_ron::worst [file join $cases switch_nodes.txt]]
check_equal "worst name" [lindex $result 0] join_2
check_near "worst percent" [lindex $result 1] 1.5 1e-9

# the worst is found whichever order the lines come in
set low  "select_a1 0.003 0.3\n"
set high "join_1 0.006 0.3\n"
set first  [write_case order_a.txt "dac_voltages select\n$low$high"]
set second [write_case order_b.txt "dac_voltages select\n$high$low"]
check_near "worst last" [lindex [switch_ron::worst $first] 1] 2.0 1e-9
check_near "worst first" [lindex [switch_ron::worst $second] 1] 2.0 1e-9

check_error "missing file" {switch_ron::worst [file join $cases no_such_nodes.txt]}
check_error "no title" {switch_ron::worst [write_case notitle.txt "select_a1 0.003 0.3\n"]}
check_error "garbled value" \
    {switch_ron::worst [write_case garbled.txt "dac_voltages select\nselect_a1 abc 0.3\n"]}
check_error "no switch" {switch_ron::worst [write_case empty.txt "dac_voltages select\n"]}
check_error "reversed drop" \
    {switch_ron::worst [write_case reversed.txt "dac_voltages select\nselect_a1 -0.003 0.3\n"]}
check_error "dead unit" \
    {switch_ron::worst [write_case dead.txt "dac_voltages select\nselect_a1 0.003 0\n"]}

finish
