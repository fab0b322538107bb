# ============================================================================
# measure.tcl    measurements of the conversion bench
# ============================================================================

package require Tcl 8.6

namespace eval measure {}

proc measure::number {name value} {
    if {![string is double -strict $value]} {
        error "$name is not a number: '$value'"
    }
    return $value
}

# ----------------------------------------------------------------------------
# DC bridge balance
# ----------------------------------------------------------------------------
# i0 and i4 are the differential currents out of the virtual grounds with no
# tap and all four taps on. They are linear in the tap count, so the balance
# lies at the tap count where they cross zero.

proc measure::balance_mu {i0 i4 {taps 4}} {
    number i0 $i0
    number i4 $i4
    if {$i4 == $i0} {
        error "the DAC moves no current: i0 equals i4"
    }
    return [expr {-double($i0) / ($i4 - $i0) * 4.0 / $taps}]
}

# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------
# balances holds mu for codes 0, 1, 2, ... in order; the code nearest the
# target wins, the lower code on a tie.

proc measure::pick_trim {balances target} {
    number target $target
    if {[llength $balances] == 0} {
        error "no balance to pick from"
    }
    set best -1
    set bestDistance 0.0
    set code 0
    foreach mu $balances {
        number "mu of code $code" $mu
        set distance [expr {abs($mu - $target)}]
        if {$best < 0 || $distance < $bestDistance} {
            set best $code
            set bestDistance $distance
        }
        incr code
    }
    return $best
}

# ----------------------------------------------------------------------------
# Conversion error
# ----------------------------------------------------------------------------
# The sinc2 output full scale is R squared; the error is in percent of a full
# scale density of 1.

proc measure::density {dout length} {
    number dout $dout
    number length $length
    if {$length < 1 || $length != int($length)} {
        error "decimator length must be a positive integer: $length"
    }
    if {$dout < 0 || $dout > $length * $length} {
        error "DOUT $dout is outside 0 to [expr {$length * $length}]"
    }
    return [expr {double($dout) / ($length * $length)}]
}

proc measure::error_pct_fs {density mu} {
    number density $density
    number mu $mu
    return [expr {100.0 * abs($density - $mu)}]
}

# ----------------------------------------------------------------------------
# Waveforms from ngspice wrdata
# ----------------------------------------------------------------------------
# wrdata writes x y pairs, one pair for each vector, on every line.

proc measure::read_wrdata {path columns} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set handle [open $path r]
    set rows [list]
    set lineNumber 0
    while {[gets $handle line] >= 0} {
        incr lineNumber
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {[llength $line] != $columns} {
            close $handle
            error "$path line $lineNumber has [llength $line] fields, expected $columns"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                close $handle
                error "$path line $lineNumber has a field that is no number: '$field'"
            }
        }
        lappend rows $line
    }
    close $handle
    if {[llength $rows] < 2} {
        error "$path holds fewer than two points"
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Average supply power
# ----------------------------------------------------------------------------
# rows are {time current} pairs of the current drawn from the supply (A,
# positive into the circuit); the trapezoid average over start..stop times
# the supply voltage gives the power.

proc measure::average_power_uw {rows vdd start stop} {
    number vdd $vdd
    number start $start
    number stop $stop
    if {$stop <= $start} {
        error "empty power window $start to $stop"
    }
    set area 0.0
    set previous {}
    set first {}
    set last {}
    foreach row $rows {
        lassign $row time current
        if {$previous ne {}} {
            lassign $previous t0 i0
            set a [expr {max($t0, $start)}]
            set b [expr {min($time, $stop)}]
            if {$b > $a && $time > $t0} {
                set ia [expr {$i0 + ($current - $i0) * ($a - $t0) / ($time - $t0)}]
                set ib [expr {$i0 + ($current - $i0) * ($b - $t0) / ($time - $t0)}]
                set area [expr {$area + 0.5 * ($ia + $ib) * ($b - $a)}]
            }
        } else {
            set first $time
        }
        if {$previous ne {} && $time < [lindex $previous 0]} {
            error "time runs backwards at $time"
        }
        set previous $row
        set last $time
    }
    if {$first > $start || $last < $stop} {
        error "the waveform ($first to $last) does not cover $start to $stop"
    }
    return [expr {1e6 * $vdd * $area / ($stop - $start)}]
}

# ----------------------------------------------------------------------------
# Integrator swing
# ----------------------------------------------------------------------------
# The largest excursion of either ota1 output from the common mode, from the
# extremes of each output.

proc measure::swing {high_p low_p high_m low_m common} {
    foreach name {high_p low_p high_m low_m common} {
        number $name [set $name]
    }
    if {$high_p < $low_p || $high_m < $low_m} {
        error "an output maximum lies below its minimum"
    }
    return [expr {max($high_p - $common, $common - $low_p, $high_m - $common, $common - $low_m)}]
}

# ----------------------------------------------------------------------------
# Decimator output from ngspice eprint
# ----------------------------------------------------------------------------
# The table lists the event time and then DVALID and DOUT, most significant
# bit first, each as a level and a strength (1s, 0s, Ur). The word is read on
# the first row where DVALID is 1, since both change on the same clock edge.

proc measure::first_valid_word {path bits} {
    if {![file readable $path]} {
        error "no decimator events in $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set rows 0
    foreach line $lines {
        set fields [string trim $line]
        if {$fields eq "" || ![string is double -strict [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] != $bits + 2} {
            error "event row with [llength $fields] fields, expected [expr {$bits + 2}]: $line"
        }
        incr rows
        set levels [list]
        foreach field [lrange $fields 1 end] {
            set level [string index $field 0]
            if {$level ne "0" && $level ne "1"} {
                error "unknown level '$field' at [lindex $fields 0] s"
            }
            lappend levels $level
        }
        if {[lindex $levels 0] == 1} {
            set word 0
            foreach level [lrange $levels 1 end] {
                set word [expr {2 * $word + $level}]
            }
            return [list [lindex $fields 0] $word]
        }
    }
    error "DVALID never rose in $rows event rows of $path"
}
