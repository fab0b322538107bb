# ============================================================================
# test_logic_power.tcl    power report parsing and whole estimates
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests logic_power]
source [file join $root tests harness.tcl]
source [file join $root tcl logic_power.tcl]

set report [read_case logic_power_report.txt]

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
set power [logic_power::parse_report $report]
check_near "total" [dict get $power power_uw] 32.501 0.001
check_near "internal" [dict get $power internal_uw] 26.589 0.001
check_near "switching" [dict get $power switching_uw] 5.654 0.001
check_near "leakage" [dict get $power leakage_uw] 0.258 0.001
check_near "sequential" [dict get $power sequential_uw] 19.075 0.001
check_near "combinational" [dict get $power combinational_uw] 1.519 0.001
check_near "clock" [dict get $power clock_uw] 11.907 0.001
check_equal "annotated pins" [dict get $power annotated_pins] 4547
check_near "phase activity" [dict get $power phase_activity] 1e6 1

# The same figures under another stated unit scale by exactly that unit.
set milli [logic_power::parse_report [string map {"Power (Watts)" "Power (mW)"} $report]]
check_near "milliwatt header" [dict get $milli power_uw] 0.032501 0.000001
set micro [logic_power::parse_report [string map {"Power (Watts)" "Power (uW)"} $report]]
check_near "microwatt header" [dict get $micro power_uw] 3.2501e-05 1e-9

check_error "unknown unit" {logic_power::parse_report [string map {"Power (Watts)" "Power (kW)"} $report]}
check_error "no unit" {logic_power::parse_report [string map {"Power (Watts)" "Power"} $report]}
check_error "no total" {logic_power::parse_report [regsub -line {^Total.*$} $report ""]}
check_error "garbled total" {logic_power::parse_report [string map {3.250129e-05 3.25x129e-05} $report]}
check_error "parts against total" {logic_power::parse_report [string map {3.250129e-05 6.500258e-05} $report]}
check_error "no clock group" {logic_power::parse_report [regsub -line {^Clock .*$} $report ""]}
check_error "pins left unannotated" {
    logic_power::parse_report [regsub -line {^unannotated\s+0$} $report "unannotated     12"]
}
check_error "no annotation" {logic_power::parse_report [regsub -line {^vcd\s+4547$} $report ""]}
check_error "garbled phase" {logic_power::parse_report [string map {1.00000e+06 nan} $report]}
check_error "error line" {logic_power::parse_report "Error: cannot read activity.vcd\n$report"}
check_error "truncated" {logic_power::parse_report [string range $report 0 [string first "@@ power" $report]]}
check_error "empty" {logic_power::parse_report ""}

# ----------------------------------------------------------------------------
# Simulation result, bits and stand-ins
# ----------------------------------------------------------------------------
set result [logic_power::parse_result "VCD info\nRESULT start_ns=67500 end_ns=579500 dout=8768 dvalid=1\n"]
check_equal "result" [list [dict get $result start_ns] [dict get $result end_ns] [dict get $result dout]] \
    {67500 579500 8768}
check_error "no result" {logic_power::parse_result "VCD info\n"}
check_error "two results" {
    logic_power::parse_result "RESULT start_ns=1 end_ns=2 dout=3 dvalid=1\nRESULT start_ns=1 end_ns=2 dout=3 dvalid=1"
}
check_error "unknown dout" {logic_power::parse_result "RESULT start_ns=1 end_ns=2 dout=x dvalid=1"}

check_error "bit of 2" {logic_power::check_bits {0 1 2 1} 2}
check_error "too few bits" {logic_power::check_bits {0 1 1} 2}
check_error "LEN 0" {logic_power::check_bits {0 1} 0}
check_equal "bits accepted" [logic_power::check_bits {0 1 1 0} 2] ""

set models "module sg13g2_inv_1 (Y, A);\nendmodule\n"
check_equal "stand-in" [logic_power::stand_ins " sg13g2_inv_1 u1 (.Y(a), .A(b));\n sg13g2_tap_1 TAP_1 ();\n" $models] \
    "module sg13g2_tap_1 ();\nendmodule\n"
check_error "unmodelled cell with pins" {logic_power::stand_ins " nokit_inv u1 (.Y(a),\n" $models}

# ----------------------------------------------------------------------------
# Missing inputs
# ----------------------------------------------------------------------------
set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set bits [lrepeat 288 0]
file delete -force $scratch
check_error "no netlist" {logic_power::estimate [file join $scratch none] $liberty $bits 128 [file join $scratch work]}

set fake [file join $scratch flow]
set fake_results [file join $fake results ihp-sg13g2 solidbridge_logic base]
file mkdir $fake_results
set channel [open [file join $fake_results 6_final.v] w]
puts $channel "module solidbridge_logic;\nendmodule"
close $channel
check_error "no SPEF" {logic_power::estimate $fake $liberty $bits 128 [file join $scratch work]}
set channel [open [file join $fake_results 6_final.spef] w]
puts $channel "*SPEF \"IEEE 1481-1998\""
close $channel
check_error "no Liberty" {logic_power::estimate $fake [file join $scratch nokit.lib] $bits 128 [file join $scratch work]}

# ----------------------------------------------------------------------------
# Whole estimates on the routed logic
# ----------------------------------------------------------------------------
# A conversion's bitstream toggles DECISION and the decimator's datapath,
# so it must cost more than one that stays at zero. All ones fill the window
# to R squared.
set flow [file join $root build flow]
set runs {}
foreach {name pattern} {zeros {0} alternating {0 1} ones {1}} {
    set bits {}
    while {[llength $bits] < 288} {
        lappend bits {*}$pattern
    }
    if {[catch {logic_power::estimate $flow $liberty $bits 128 [file join $scratch $name]} figures]} {
        report 0 "estimate $name" "failed: $figures (make flow builds the routed logic)"
        dict set runs $name {}
    } else {
        dict set runs $name $figures
    }
}
if {[dict get $runs zeros] ne "" && [dict get $runs alternating] ne "" && [dict get $runs ones] ne ""} {
    set zeros [dict get $runs zeros]
    set alternating [dict get $runs alternating]
    check "alternating above zeros" {[dict get $alternating power_uw] > [dict get $zeros power_uw] + 0.5}
    check "zeros above nothing" {[dict get $zeros power_uw] > 1.0}
    check_equal "zeros dout" [dict get $zeros dout] 0
    check_equal "alternating dout" [dict get $alternating dout] 8192
    check_equal "ones dout" [dict get [dict get $runs ones] dout] 16384
    check_equal "dvalid at the end" [dict get $alternating dvalid] 1
    check_near "alternating density" [dict get $alternating density] 0.5 1e-9
    check_equal "alternating changes" [dict get $alternating changes] 255
    check_near "window" [dict get $alternating window_us] 512.0 1e-9
}

finish
