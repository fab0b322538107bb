# ============================================================================
# stability.tcl    phase margin from loop-gain data
# ============================================================================
# Reads ngspice wrdata files of one complex loop gain (frequency, real,
# imaginary) and prints the least phase margin over all unity-gain crossings.
# A loop with no crossing, or a file that cannot be read, prints nothing and
# makes the script exit non-zero.

namespace eval stability {}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

proc stability::read_loop {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set points {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$path line $number: expected frequency, real, imaginary"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "$path line $number: not a number: $field"
            }
        }
        lassign $fields frequency real imaginary
        if {[llength $points] > 0 && $frequency <= [lindex $points end 0]} {
            error "$path line $number: frequency does not rise"
        }
        lappend points [list $frequency $real $imaginary]
    }
    if {[llength $points] < 2} {
        error "$path: fewer than two points"
    }
    return $points
}

# ----------------------------------------------------------------------------
# Margin
# ----------------------------------------------------------------------------

proc stability::wrap {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

proc stability::gain_db {real imaginary} {
    set magnitude [expr {hypot($real, $imaginary)}]
    if {$magnitude < 1e-30} {
        return -600.0
    }
    return [expr {20.0*log10($magnitude)}]
}

proc stability::phase_deg {real imaginary} {
    return [expr {atan2($imaginary, $real)*180.0/acos(-1.0)}]
}

# Returns {margin frequency} at each crossing, in order of frequency.
proc stability::crossings {points} {
    set found {}
    lassign [lindex $points 0] frequency real imaginary
    set last_db    [gain_db $real $imaginary]
    set last_phase [phase_deg $real $imaginary]
    set last_log   [expr {log10($frequency)}]

    foreach point [lrange $points 1 end] {
        lassign $point frequency real imaginary
        set this_db    [gain_db $real $imaginary]
        set this_phase [expr {$last_phase + [wrap [expr {[phase_deg $real $imaginary] - $last_phase}]]}]
        set this_log   [expr {log10($frequency)}]

        if {($last_db > 0.0) != ($this_db > 0.0)} {
            set fraction [expr {-$last_db/($this_db - $last_db)}]
            set phase    [expr {$last_phase + $fraction*($this_phase - $last_phase)}]
            set margin   [expr {180.0 - abs([wrap $phase])}]
            set crossing [expr {10.0**($last_log + $fraction*($this_log - $last_log))}]
            lappend found [list $margin $crossing]
        }
        set last_db    $this_db
        set last_phase $this_phase
        set last_log   $this_log
    }
    return $found
}

# Returns {margin frequency} at the worst crossing.
proc stability::phase_margin {points} {
    set found [crossings $points]
    if {[llength $found] == 0} {
        error "no unity-gain crossing"
    }
    return [lindex [lsort -real -index 0 $found] 0]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc stability::main {arguments} {
    if {[llength $arguments] == 0 || [llength $arguments] % 2 != 0} {
        puts stderr "usage: stability.tcl NAME FILE ?NAME FILE ...?"
        return 2
    }
    set folder [pwd]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    }

    set status 0
    foreach {name path} $arguments {
        set path [file join $folder $path]
        if {[catch {
            set points [read_loop $path]
            set worst  [phase_margin $points]
        } result]} {
            puts stderr "$name: $result"
            set status 1
            continue
        }
        foreach crossing [crossings $points] {
            puts [format "%s crossing at %.4g Hz, margin %.1f deg" $name {*}[lreverse $crossing]]
        }
        puts [format "%s = %.3f" $name [lindex $worst 0]]
    }
    return $status
}

if {[info exists ::argv0] && [file tail $::argv0] eq "stability.tcl"} {
    exit [stability::main $::argv]
}
