# ============================================================================
# startup.tcl    measurements of the start-up bench
# ============================================================================

package require Tcl 8.6

namespace eval startup {}

# ----------------------------------------------------------------------------
# Stops and errors in the ngspice log
# ----------------------------------------------------------------------------
# Every line that reports a stop or an error counts, except d_cosim's time
# reversal, which the bench counts as a figure of its own.

set startup::stop_patterns {{too small} {aborted} {Error} {ERROR} {error:} {failed!} {Unable to open}}

proc startup::is_time_reversal {line} {
    return [regexp {^Error: time reversal .* in Icarus Shim VPI!} $line]
}

proc startup::stop_line {output} {
    foreach line [split $output "\n"] {
        if {[is_time_reversal $line]} {
            continue
        }
        foreach pattern $::startup::stop_patterns {
            if {[string first $pattern $line] >= 0} {
                return $line
            }
        }
    }
    return ""
}

proc startup::time_reversals {output} {
    set count 0
    foreach line [split $output "\n"] {
        incr count [is_time_reversal $line]
    }
    return $count
}

# ----------------------------------------------------------------------------
# First bits taken by the decimator
# ----------------------------------------------------------------------------
# taken is the list of {time bit} from measure::sampled_bits. The first bit
# must come at first_time, within half a clock period, and the result is the
# count of ones and of zeros among the first count bits.

proc startup::bit_counts {taken count first_time tolerance} {
    if {![string is integer -strict $count] || $count < 1} {
        error "bit count must be a positive integer: '$count'"
    }
    if {[llength $taken] < $count} {
        error "the decimator took [llength $taken] bits, fewer than $count"
    }
    set first [lindex $taken 0 0]
    if {![string is double -strict $first] || abs($first - $first_time) > $tolerance} {
        error "first bit taken at $first s, expected at $first_time s"
    }
    set ones 0
    set zeros 0
    foreach pair [lrange $taken 0 [expr {$count - 1}]] {
        switch -- [lindex $pair 1] {
            1 { incr ones }
            0 { incr zeros }
            default { error "bit '[lindex $pair 1]' is neither 0 nor 1" }
        }
    }
    return [list $ones $zeros]
}

# ----------------------------------------------------------------------------
# Logic outputs at the bridges during reset
# ----------------------------------------------------------------------------
# rows hold the event time and one level an output, in the order of
# expected. The result is the count of outputs whose level just before time
# differs from the level that the logic holds in reset.

proc startup::reset_errors {rows time expected} {
    set levels {}
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            break
        }
        set levels [lrange $row 1 end]
    }
    if {$levels eq {}} {
        error "no logic output level before $time s"
    }
    if {[llength $levels] != [llength $expected]} {
        error "[llength $levels] logic outputs, expected [llength $expected]"
    }
    set errors 0
    foreach level $levels want $expected {
        if {$level ne $want} { incr errors }
    }
    return $errors
}
