# ============================================================================
# test_decimator_fault.tcl    planted short register is caught by the bench
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set patch_file [file join $root tests faults decimator_short_register.patch]
set work [file join $root build tests decimator_fault]
source [file join $root tests harness.tcl]

# ----------------------------------------------------------------------------
# Patched copy
# ----------------------------------------------------------------------------
file delete -force $work
file mkdir [file join $work rtl]
file copy [file join $root rtl decimator.sv] [file join $work rtl decimator.sv]

set channel [open $patch_file]
set patch_text [read $channel]
close $channel
expect "patch says it is a test bug" [string match -nocase "deliberate test bug*" $patch_text]

set patched [expr {![catch {exec patch -p1 -d $work -i $patch_file} message]}]
expect "patch applies" $patched
if {!$patched} {
    puts $message
}

# ----------------------------------------------------------------------------
# Bench on the patched design
# ----------------------------------------------------------------------------
set tclsh [info nameofexecutable]
set status [catch {
    exec $tclsh [file join $root tcl decimator_bench.tcl] [file join $work rtl decimator.sv] 2>@1
} output]
expect "bench runs on the fault" [expr {$status == 0}]
expect "bench reports failures" \
    [expr {[regexp -line {^failures = ([0-9]+)$} $output -> count] && $count > 0}]
expect "bench reports every figure" \
    [expr {[regexp -line {^sequencer_failures = [0-9]+$} $output]
           && [regexp -line {^reset_unknowns = [0-9]+$} $output]}]

finish
