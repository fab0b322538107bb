# ============================================================================
# test_decimator_bench.tcl    result parsing and failure paths of the bench
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tcl decimator_bench.tcl]
set cases [file join $root tests cases]
source [file join $root tests harness.tcl]
source $script



proc rejects {text count figure} {
    return [catch {decimator_bench::parse $text $count $figure}]
}

# Runs the script in its own interpreter and returns its exit status and
# output, with PATH replaced when one is given.
proc run_script {args} {
    global script
    set saved $::env(PATH)
    if {[llength $args] > 0 && [lindex $args 0] eq "-path"} {
        set ::env(PATH) [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set tclsh [info nameofexecutable]
    set status [catch {exec $tclsh $script {*}$args 2>@1} output]
    set ::env(PATH) $saved
    return [list $status $output]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
expect "bench count" [expr {[decimator_bench::parse "x\nRESULT checks=120 failures=7\n" checks failures] == 7}]
expect "reset count" [expr {[decimator_bench::parse "RESULT samples=609 unknowns=0" samples unknowns] == 0}]
expect "leading zeros read as decimal" \
    [expr {[decimator_bench::parse "RESULT checks=5 failures=010" checks failures] == 10}]
expect "sequencer count" \
    [expr {[decimator_bench::parse [read_case logic_sequencer_failing.txt] checks failures] == 3}]

set clean_bench     "RESULT checks=374010 failures=0"
set failing_bench   "RESULT checks=374010 failures=65525"
set clean_sequencer "RESULT checks=39926 failures=0"
set clean_reset     "RESULT samples=609 unknowns=0"
check_equal "figures in order" \
    [decimator_bench::figures $failing_bench [read_case logic_sequencer_failing.txt] $clean_reset] \
    [list "failures = 65525" "sequencer_failures = 3" "reset_unknowns = 0"]

# ----------------------------------------------------------------------------
# Garbled and missing output
# ----------------------------------------------------------------------------
expect "garbled line" [rejects [read_case logic_garbled_bench.txt] checks failures]
expect "no result line" [rejects [read_case logic_truncated_bench.txt] checks failures]
expect "empty output" [rejects "" checks failures]
expect "two result lines" [rejects "RESULT checks=4 failures=0\nRESULT checks=4 failures=1" checks failures]
expect "nothing checked" [rejects "RESULT checks=0 failures=0" checks failures]
expect "figure of the other bench" [rejects "RESULT samples=9 unknowns=0" checks failures]
expect "negative count" [rejects "RESULT checks=9 failures=-1" checks failures]

proc figures_error {bench sequencer reset} {
    if {[catch {decimator_bench::figures $bench $sequencer $reset} message]} {
        return $message
    }
    return ""
}

expect "missing sequencer result" [string match "sequencer_tb:*" \
    [figures_error $clean_bench [read_case logic_truncated_bench.txt] $clean_reset]]
expect "empty sequencer output" [string match "sequencer_tb:*" \
    [figures_error $clean_bench "" $clean_reset]]
expect "garbled sequencer result" [string match "sequencer_tb:*" \
    [figures_error $clean_bench [read_case logic_garbled_bench.txt] $clean_reset]]
expect "reset figure in place of the sequencer" [string match "sequencer_tb:*" \
    [figures_error $clean_bench $clean_reset $clean_reset]]
expect "missing bench result" [string match "decimator_tb:*" \
    [figures_error "" $clean_sequencer $clean_reset]]
expect "missing reset result" [string match "logic_reset_tb:*" \
    [figures_error $clean_bench $clean_sequencer ""]]

# ----------------------------------------------------------------------------
# Runs that cannot complete
# ----------------------------------------------------------------------------
lassign [run_script -path /nonexistent] status output
expect "missing simulator fails" [expr {$status != 0 && [string match "*iverilog not found*" $output]}]

lassign [run_script [file join $cases logic_broken_decimator.sv]] status output
expect "compile error fails" [expr {$status != 0 && [string match "*iverilog failed*" $output]}]

lassign [run_script [file join $cases no_such_decimator.sv]] status output
expect "missing design fails" [expr {$status != 0 && [string match "*design not found*" $output]}]

# ----------------------------------------------------------------------------
# Clean design
# ----------------------------------------------------------------------------
lassign [run_script] status output
expect "clean design runs" [expr {$status == 0}]
expect "clean design figures" \
    [expr {$output eq "failures = 0\nsequencer_failures = 0\nreset_unknowns = 0"}]

finish
