# ============================================================================
# startup.tcl    supply ramp, reset release and the first bitstream cycles
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl startup.tcl]
source [file join $root benches conversion_deck.tcl]
set options [dict get $option_sets chosen]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
# Ramp, reset release, clock and numerical settings are those of the
# conversion bench, so that the deck is the conversion's up to its stop time.
# The logic's first active edge is the third CLK rise after RST_N, through
# its reset synchronizer.
# The trim search at 27 C picks code 4 at the typical process, and the bench
# runs only there.

set trim_code     4
set length        128
set bits          20
set clock_period  0.5e-6
set cycle         2e-6
set ramp          10e-6
set reset_release 20.1e-6
set first_edge    21.5e-6
set first_bit     [expr {$first_edge + 4 * $clock_period}]
set stop          [expr {$first_bit + ($bits - 1) * $cycle + $clock_period}]

# --copy-image runs the logic from a copy of its image in the run's folder,
# and --comment adds a comment line to the deck. Neither changes the circuit,
# and the start-up must not depend on them.
set image [file join $root build rtl logic_cosim.vvp]
set copy_image 0
set comment ""
set usage "usage: startup.tcl ?--image PATH? ?--copy-image? ?--comment TEXT?"
while {[llength $argv] > 0} {
    set argv [lassign $argv flag]
    switch -- $flag {
        --image      { set argv [lassign $argv image]; set image [file normalize $image] }
        --copy-image { set copy_image 1 }
        --comment    { set argv [lassign $argv comment] }
        default      { puts stderr $usage; exit 2 }
    }
    if {$image eq "" || ($flag eq "--comment" && $comment eq "")} {
        puts stderr $usage
        exit 2
    }
}

if {[catch {
set dir     [measure::setting DIR]
set header  [measure::setting HEADER]
set netlist [measure::setting NETLIST]
set corner  [measure::setting CORNER]
set vdd     [measure::number vdd [measure::setting VDD]]
set temp    [measure::number temp [measure::setting TEMP]]
set ibias   [measure::number ibias [measure::setting IBIAS]]
if {[measure::setting PROCESS] ne "tt"} {
    error "the start-up bench holds the trim code of the typical process, not [measure::setting PROCESS]"
}
set point "$corner at $vdd V, $temp C"

# d_cosim only warns when the image is missing and runs on with no logic.
if {![file exists $image]} {
    error "no $image: 'make rtl' builds the logic that d_cosim runs"
}
if {$copy_image} {
    file mkdir [file join $dir logic]
    set copy [file join $dir logic [file tail $image]]
    file copy -force $image $copy
    set image $copy
}

# ----------------------------------------------------------------------------
# Transient
# ----------------------------------------------------------------------------

set control "[swing_measures $stop]eprint clk_d bs_d strobe_d > $dir/bitstream_events.txt
[bridge_events $dir/bridge_events.txt]"
set text [transient_deck $trim_code $options $stop $control]
if {$comment ne ""} {
    set text [string map [list "\n.option " "\n* $comment\n.option "] $text]
}

set deck  [file join $dir startup.sp]
set log   [file join $dir startup.log]
set times [file join $dir startup.times]
set handle [open $deck w]
puts $handle $text
close $handle
set failure [run_transient $deck $log $times]
set handle [open $log r]
set output [read $handle]
close $handle

set line [startup::stop_line $output]
if {$line ne ""} {
    error "ngspice stopped or failed at $point: $line"
}
if {$failure ne ""} {
    error "ngspice failed at $point (see $log): $failure"
}
set handle [open $times r]
set cpu_seconds [measure::child_cpu_seconds [read $handle]]
close $handle
if {![regexp -line {^Transient timepoints = (\d+)} $output -> points]} {
    error "no time-point count in the ngspice output"
}

proc result {output key} {
    if {![regexp -line "^$key = (\\S+)\\s*$" $output -> value]} {
        error "no '$key' in the ngspice output"
    }
    return [measure::number $key $value]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set swing [measure::swing [result $output v1p_high] [result $output v1p_low] \
    [result $output v1m_high] [result $output v1m_low] [result $output vcm1]]
set taken [measure::sampled_bits [measure::read_events [file join $dir bitstream_events.txt] 3]]
lassign [startup::bit_counts $taken $bits $first_bit [expr {$clock_period / 2}]] ones zeros
set bridge_rows [measure::read_events [file join $dir bridge_events.txt] [dict size $driven_inputs]]
set reset_errors [startup::reset_errors $bridge_rows $reset_release [lmap node [dict keys $driven_inputs] {
    dict get $reset_levels $node
}]]

puts [format "v1_swing_mv = %.1f" [expr {1000.0 * $swing}]]
puts [format "bits_ones = %d" $ones]
puts [format "bits_zeros = %d" $zeros]
puts [format "logic_reset_errors = %d" $reset_errors]
puts [format "time_reversals = %d" [startup::time_reversals $output]]
puts [format "transient_cpu_s = %.0f" $cpu_seconds]
puts [format "transient_points = %d" $points]
} message]} {
    puts stderr "startup: [lindex [split $message \n] 0]"
    exit 1
}
