# ============================================================================
# test_stability.tcl    phase margin extraction from loop-gain data
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl stability.tcl]
set cases [file join $root tests cases]
source [file join $root tests harness.tcl]



proc margin_of {file} {
    global cases
    return [lindex [stability::phase_margin [stability::read_loop [file join $cases $file]]] 0]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Runs the script as the bench's post command does, from another folder.
proc run_post {arguments} {
    global root cases
    set saved [pwd]
    cd [file join $root tcl]
    set ::env(SIGNOFF_DIR) $cases
    set status [catch {exec tclsh [file join $root tcl stability.tcl] {*}$arguments 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    cd $saved
    return [list $status $output]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

# 1000/((1 + s/1 kHz)(1 + s/1 MHz)) crosses at 786 kHz with 51.90 deg.
expect "two-pole margin" [near [margin_of ota1_two_pole.txt] 51.90 0.3]

# The same loop with its sign swapped sits 128.10 deg from -180.
expect "inverted loop margin" [near [margin_of ota1_two_pole_inverted.txt] 128.10 0.3]

# ----------------------------------------------------------------------------
# Worst of two crossings, in both orders
# ----------------------------------------------------------------------------

set points [stability::read_loop [file join $cases ota1_high_worst.txt]]
expect "high_worst has two crossings" [expr {[llength [stability::crossings $points]] == 2}]
expect "worst at the upper crossing" [near [margin_of ota1_high_worst.txt] 45.18 0.3]
expect "worst at the lower crossing" [near [margin_of ota1_low_worst.txt] 16.27 0.3]

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

expect "no crossing fails" [catch {margin_of ota1_flat.txt}]
expect "garbled line fails" [catch {margin_of ota1_garbled.txt}]
expect "missing file fails" [catch {margin_of ota1_absent.txt}]

proc read_text {text} {
    set path [file join [file dirname $::cases] scratch_loop.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set status [catch {stability::read_loop $path} result]
    file delete $path
    return [list $status $result]
}

expect "empty file fails" [lindex [read_text ""] 0]
expect "falling frequency fails" [lindex [read_text "2 1 0\n1 1 0\n"] 0]
expect "nan fails" [lindex [read_text "1 nan 0\n2 1 0\n"] 0]
expect "clean text reads" [expr {[read_text "1 2 0\n2 0.5 0\n"] eq {0 {{1 2 0} {2 0.5 0}}}}]

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

lassign [run_post {pm_deg ota1_two_pole.txt cm_pm_deg ota1_high_worst.txt}] status output
expect "post exits 0" [expr {$status == 0}]
expect "post prints pm_deg" [expr {[regexp {(?n)^pm_deg = ([0-9.]+)$} $output -> value] && [near $value 51.90 0.3]}]
expect "post prints cm_pm_deg" [expr {[regexp {(?n)^cm_pm_deg = ([0-9.]+)$} $output -> value] && [near $value 45.18 0.3]}]

lassign [run_post {pm_deg ota1_flat.txt}] status output
expect "post without crossing exits non-zero" [expr {$status != 0}]
expect "post without crossing prints no figure" [expr {![regexp {pm_deg = } $output]}]

lassign [run_post {pm_deg ota1_absent.txt}] status output
expect "post with missing file exits non-zero" [expr {$status != 0}]

lassign [run_post {pm_deg}] status output
expect "post with odd arguments exits non-zero" [expr {$status != 0}]

finish
