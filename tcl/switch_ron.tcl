# ============================================================================
# switch_ron.tcl    DAC switch on-resistance as a share of a unit
# ============================================================================

namespace eval switch_ron {}

# Each line after the title holds a switch name, the drop across the switch and
# the drop across its unit. The largest ratio is the figure.
proc switch_ron::worst {path} {
    if {![file readable $path]} {
        error "no switch voltages in $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[lindex $lines 0] ne "dac_voltages select"} {
        error "$path does not start with the switch voltage title"
    }
    set worst {}
    set count 0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 3} {
            error "unreadable switch line '$line'"
        }
        lassign $line name switch unit
        foreach value [list $switch $unit] {
            if {![string is double -strict $value]} {
                error "switch $name has a value that is no number: '$value'"
            }
        }
        if {$unit <= 0} {
            error "unit of switch $name carries no current (drop $unit V)"
        }
        if {$switch < 0} {
            error "switch $name drops against its unit ($switch V)"
        }
        set percent [expr {100.0 * $switch / $unit}]
        if {$worst eq {} || $percent > [lindex $worst 1]} {
            set worst [list $name $percent]
        }
        incr count
    }
    if {$count == 0} {
        error "$path lists no switch"
    }
    return $worst
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [file join $env(SIGNOFF_DIR) switch_nodes.txt]
    lassign [switch_ron::worst $path] name percent
    puts "worst switch: $name"
    puts [format "ron_pct = %.4f" $percent]
}
