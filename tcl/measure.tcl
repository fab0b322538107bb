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

# A setting that signoff passes to a command bench
proc measure::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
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
    set rows [read_events $path [expr {$bits + 1}]]
    foreach row $rows {
        set levels [lrange $row 1 end]
        if {"U" in $levels} {
            error "unknown level at [lindex $row 0] s in $path"
        }
        if {[lindex $levels 0] == 1} {
            set word 0
            foreach level [lrange $levels 1 end] {
                set word [expr {2 * $word + $level}]
            }
            return [list [lindex $row 0] $word]
        }
    }
    error "DVALID never rose in [llength $rows] event rows of $path"
}

# ----------------------------------------------------------------------------
# Event tables from ngspice eprint
# ----------------------------------------------------------------------------
# Each row is the event time and one level a node (0, 1 or U for unknown),
# the strength letter dropped. Rows come back in time order.

proc measure::read_events {path nodes} {
    if {![file readable $path]} {
        error "no event table $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set rows [list]
    set last -1.0
    foreach line $lines {
        set fields [string trim $line]
        if {$fields eq "" || ![string is double -strict [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] != $nodes + 1} {
            error "event row with [llength $fields] fields, expected [expr {$nodes + 1}]: $line"
        }
        set time [lindex $fields 0]
        if {$time < $last} {
            error "event time runs backwards at $time s in $path"
        }
        set last $time
        set row [list $time]
        foreach field [lrange $fields 1 end] {
            set level [string index $field 0]
            if {$level ni {0 1 U X}} {
                error "unreadable level '$field' at $time s in $path"
            }
            lappend row [expr {$level eq "X" ? "U" : $level}]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path holds fewer than two events"
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Latch to first flip-flop margin
# ----------------------------------------------------------------------------
# rows hold {time clk decision phase3_n}. The first flip-flop samples on each
# CLK rise that ends phase 3, so phase3_n is taken as it stood before that
# time. The margin is the least time from the decision's last change (or its
# first known level) to such an edge, over the edges after start.

proc measure::latch_margin {rows start} {
    number start $start
    set clock U
    set decision U
    set phase3_n U
    set changed {}
    set least {}
    set edges 0
    set count [llength $rows]
    set index 0
    while {$index < $count} {
        set time [lindex $rows $index 0]
        set before_clock $clock
        set before_phase $phase3_n
        while {$index < $count && [lindex $rows $index 0] == $time} {
            lassign [lindex $rows $index] - clock next_decision phase3_n
            if {$next_decision ne $decision} {
                if {$next_decision ne "U"} { set changed $time }
                set decision $next_decision
            }
            incr index
        }
        if {$before_clock eq "0" && $clock eq "1" && $before_phase eq "0" && $time > $start} {
            if {$changed eq "" || $decision eq "U"} {
                error "decision unknown at the sampling edge at $time s"
            }
            incr edges
            set margin [expr {$time - $changed}]
            if {$least eq "" || $margin < $least} { set least $margin }
        }
    }
    if {$edges == 0} {
        error "no sampling edge after $start s"
    }
    return $least
}

# ----------------------------------------------------------------------------
# CPU time of a child process
# ----------------------------------------------------------------------------
# The text is the output of the shell's 'times': the shell's own user and
# system time on the first line, its children's on the second.

proc measure::child_cpu_seconds {text} {
    set lines [lmap line [split [string trim $text] "\n"] {string trim $line}]
    if {[llength $lines] != 2} {
        error "expected two lines of process times, got [llength $lines]"
    }
    set total 0.0
    set fields [lindex $lines 1]
    if {[llength $fields] != 2} {
        error "unreadable process times: '[lindex $lines 1]'"
    }
    foreach field $fields {
        if {![regexp {^([0-9]+)m([0-9]+(?:\.[0-9]+)?)s$} $field -> minutes seconds]} {
            error "unreadable process time '$field'"
        }
        set total [expr {$total + 60.0 * $minutes + $seconds}]
    }
    return $total
}

# ----------------------------------------------------------------------------
# Bits taken by the decimator
# ----------------------------------------------------------------------------
# rows hold {time clk bs strobe}. The decimator takes BS on each CLK rise with
# STROBE high, both as they stood before that time. The result is a list of
# {time bit}, oldest first.

proc measure::sampled_bits {rows} {
    set clock U
    set bit U
    set strobe U
    set taken [list]
    set count [llength $rows]
    set index 0
    while {$index < $count} {
        set time [lindex $rows $index 0]
        set before [list $clock $bit $strobe]
        while {$index < $count && [lindex $rows $index 0] == $time} {
            lassign [lindex $rows $index] - clock bit strobe
            incr index
        }
        lassign $before old_clock old_bit old_strobe
        if {$old_clock eq "0" && $clock eq "1" && $old_strobe eq "1"} {
            if {$old_bit ni {0 1}} {
                error "bitstream unknown at the strobe edge at $time s"
            }
            lappend taken [list $time $old_bit]
        }
    }
    return $taken
}

# ----------------------------------------------------------------------------
# sinc2 window of a bit list
# ----------------------------------------------------------------------------
# The newest bit has weight 1, the R-th newest R, and the R before them R-1
# down to 0, so a window of ones sums to R squared.

proc measure::window_sum {bits length} {
    number length $length
    if {$length < 1 || $length != int($length)} {
        error "window length must be a positive integer: $length"
    }
    if {[llength $bits] < 2 * $length} {
        error "[llength $bits] bits are fewer than a window of [expr {2 * $length}]"
    }
    set total 0
    set newest [expr {[llength $bits] - 1}]
    for {set j 0} {$j < 2 * $length} {incr j} {
        set weight [expr {$j < $length ? $j + 1 : 2 * $length - 1 - $j}]
        set bit [lindex $bits [expr {$newest - $j}]]
        if {$bit ni {0 1}} {
            error "bit '$bit' is neither 0 nor 1"
        }
        incr total [expr {$weight * $bit}]
    }
    return $total
}
