# ============================================================================
# test_startup.tcl    tests of the start-up measurements
# ============================================================================

source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl startup.tcl]
set cases [file join [file dirname [info script]] cases]

proc read_case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Stops and errors
# ----------------------------------------------------------------------------

set stopped [read_case startup_stop.log]
set clean [read_case startup_clean.log]
check_equal "stop found" [startup::stop_line $stopped] \
    {doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "xmod.xcmp.xp"}
check_equal "time reversals pass" [startup::stop_line $clean] ""
check_equal "time reversals counted" [startup::time_reversals $clean] 3
check_equal "time reversals in a stop" [startup::time_reversals $stopped] 2
check_equal "abort alone" [startup::stop_line "run\ntran simulation(s) aborted\n"] \
    "tran simulation(s) aborted"
check_equal "missing image" [startup::stop_line "Unable to open /no/logic_cosim.vvp\n"] \
    "Unable to open /no/logic_cosim.vvp"
check_equal "other error" [startup::stop_line "Error: unknown subckt: xmod\n"] \
    "Error: unknown subckt: xmod"
check_equal "empty log" [startup::stop_line ""] ""

# ----------------------------------------------------------------------------
# First bits
# ----------------------------------------------------------------------------
# The case takes 1 0 1 1 at 22.5, 24.5, 26.5 and 28.5 us; the CLK rise at
# 22.0 us has STROBE low before it, and the one at 20.5 us has no strobe.

set taken [measure::sampled_bits [measure::read_events [file join $cases startup_bitstream_events.txt] 3]]
check_equal "bits taken" [lmap pair $taken {lindex $pair 1}] {1 0 1 1}
check_equal "counts of four" [startup::bit_counts $taken 4 22.5e-6 0.25e-6] {3 1}
check_equal "counts of two" [startup::bit_counts $taken 2 22.5e-6 0.25e-6] {1 1}
check_equal "counts of one" [startup::bit_counts $taken 1 22.5e-6 0.25e-6] {1 0}
check_equal "ones and zeros in order" [startup::bit_counts {{1 0} {2 0} {3 0} {4 1}} 4 1 0.1] {1 3}
check_error "too few bits" {startup::bit_counts $taken 5 22.5e-6 0.25e-6}
check_error "first bit a cycle late" {startup::bit_counts $taken 4 20.5e-6 0.25e-6}
check_error "first bit a clock early" {startup::bit_counts $taken 4 23.0e-6 0.25e-6}
check_error "unknown bit" {startup::bit_counts {{1 0} {2 U}} 2 1 0.1}
check_error "zero bits" {startup::bit_counts $taken 0 22.5e-6 0.25e-6}
check_error "garbled count" {startup::bit_counts $taken four 22.5e-6 0.25e-6}
check_error "no events" {measure::read_events [file join $cases startup_no_events.txt] 3}

# ----------------------------------------------------------------------------
# Bridged logic outputs in reset
# ----------------------------------------------------------------------------
# Both cases hold the four outputs at 0 at the start; the first takes the
# reset levels 0111 at 1 ns, the second keeps 0000 until the logic runs.

set rows [measure::read_events [file join $cases startup_bridge_events.txt] 4]
check_equal "reset levels held" [startup::reset_errors $rows 20.1e-6 {0 1 1 1}] 0
check_equal "reset levels swapped" [startup::reset_errors $rows 20.1e-6 {1 1 1 0}] 2
check_equal "reset levels at the start" [startup::reset_errors $rows 0.5e-9 {0 1 1 1}] 3
check_equal "after the release" [startup::reset_errors $rows 20.6e-6 {0 1 1 1}] 2
set stuck [measure::read_events [file join $cases startup_bridge_stuck.txt] 4]
check_equal "outputs stuck at 0" [startup::reset_errors $stuck 20.1e-6 {0 1 1 1}] 3
check_error "no level before the time" {startup::reset_errors $rows 0 {0 1 1 1}}
check_error "too few expected levels" {startup::reset_errors $rows 20.1e-6 {0 1 1}}
check_error "garbled bridge table" {measure::read_events [file join $cases startup_bitstream_events.txt] 4}

finish
