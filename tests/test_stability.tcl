# ============================================================================
# test_stability.tcl    phase margin extraction from loop-gain data
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl stability.tcl]
set cases [file join $root tests cases]

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {$condition} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name"
    }
}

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
check "two-pole margin" [near [margin_of ota1_two_pole.txt] 51.90 0.3]

# The same loop with its sign swapped sits 128.10 deg from -180.
check "inverted loop margin" [near [margin_of ota1_two_pole_inverted.txt] 128.10 0.3]

# ----------------------------------------------------------------------------
# Worst of two crossings, in both orders
# ----------------------------------------------------------------------------

set points [stability::read_loop [file join $cases ota1_high_worst.txt]]
check "high_worst has two crossings" [expr {[llength [stability::crossings $points]] == 2}]
check "worst at the upper crossing" [near [margin_of ota1_high_worst.txt] 45.18 0.3]
check "worst at the lower crossing" [near [margin_of ota1_low_worst.txt] 16.27 0.3]

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

check "no crossing fails" [catch {margin_of ota1_flat.txt}]
check "garbled line fails" [catch {margin_of ota1_garbled.txt}]
check "missing file fails" [catch {margin_of ota1_absent.txt}]

proc read_text {text} {
    set path [file join [file dirname $::cases] scratch_loop.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set status [catch {stability::read_loop $path} result]
    file delete $path
    return [list $status $result]
}

check "empty file fails" [lindex [read_text ""] 0]
check "falling frequency fails" [lindex [read_text "2 1 0\n1 1 0\n"] 0]
check "nan fails" [lindex [read_text "1 nan 0\n2 1 0\n"] 0]
check "clean text reads" [expr {[read_text "1 2 0\n2 0.5 0\n"] eq {0 {{1 2 0} {2 0.5 0}}}}]

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

lassign [run_post {pm_deg ota1_two_pole.txt cm_pm_deg ota1_high_worst.txt}] status output
check "post exits 0" [expr {$status == 0}]
check "post prints pm_deg" [expr {[regexp {(?n)^pm_deg = ([0-9.]+)$} $output -> value] && [near $value 51.90 0.3]}]
check "post prints cm_pm_deg" [expr {[regexp {(?n)^cm_pm_deg = ([0-9.]+)$} $output -> value] && [near $value 45.18 0.3]}]

lassign [run_post {pm_deg ota1_flat.txt}] status output
check "post without crossing exits non-zero" [expr {$status != 0}]
check "post without crossing prints no figure" [expr {![regexp {pm_deg = } $output]}]

lassign [run_post {pm_deg ota1_absent.txt}] status output
check "post with missing file exits non-zero" [expr {$status != 0}]

lassign [run_post {pm_deg}] status output
check "post with odd arguments exits non-zero" [expr {$status != 0}]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
