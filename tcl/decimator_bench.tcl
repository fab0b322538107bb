# ============================================================================
# decimator_bench.tcl    logic testbenches and reset test under Icarus
# ============================================================================

namespace eval decimator_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------
proc decimator_bench::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name not found on PATH"
    }
    return [lindex $path 0]
}

proc decimator_bench::run {args} {
    if {[catch {exec -ignorestderr {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        error "[file tail [lindex $args 0]] failed ($code):\n$output"
    }
    return $output
}

# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------
# Each bench ends with exactly one line 'RESULT <count>=N <figure>=N'. A
# missing, repeated or malformed line, or a bench that counted nothing, is an
# error rather than a figure.
proc decimator_bench::parse {text count figure} {
    set pattern "^RESULT $count=(\[0-9\]+) $figure=(\[0-9\]+)\$"
    set found {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[string match "RESULT*" $line]} {
            if {![regexp $pattern $line -> counted value]} {
                error "unreadable result line: $line"
            }
            lappend found [list $counted $value]
        }
    }
    if {[llength $found] != 1} {
        error "expected one result line, found [llength $found]"
    }
    lassign [lindex $found 0] counted value
    if {$counted == 0} {
        error "bench counted no $count"
    }
    return [scan $value %d]
}

# The three figures in the order they are printed, each named by the bench
# whose output could not be read.
proc decimator_bench::figures {bench sequencer reset} {
    set lines {}
    foreach {name text count figure label} [list \
            decimator_tb $bench     checks  failures failures \
            sequencer_tb $sequencer checks  failures sequencer_failures \
            logic_reset_tb $reset   samples unknowns reset_unknowns] {
        if {[catch {parse $text $count $figure} value]} {
            error "$name: $value"
        }
        lappend lines "$label = $value"
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
proc decimator_bench::simulate {sources bench work} {
    set iverilog [tool iverilog]
    set vvp [tool vvp]
    set top [file rootname [file tail $bench]]
    set image [file join $work $top.vvp]
    run $iverilog -g2012 -s $top -o $image {*}$sources $bench
    return [run $vvp -n $image]
}

proc decimator_bench::main {argv} {
    variable root

    # another design file may be named, so that a planted fault can be run
    set design [file join $root rtl decimator.sv]
    if {[llength $argv] > 0} {
        set design [file normalize [lindex $argv 0]]
    }
    if {![file readable $design]} {
        error "design not found: $design"
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work [file join $root build rtl]
    }
    file mkdir $work

    set sources [list $design \
        [file join $root rtl reset_sync.sv] \
        [file join $root rtl sequencer.sv] \
        [file join $root rtl solidbridge_logic.sv]]
    set bench     [simulate $sources [file join $root rtl decimator_tb.sv] $work]
    set sequencer [simulate $sources [file join $root rtl sequencer_tb.sv] $work]
    set reset     [simulate $sources [file join $root rtl logic_reset_tb.sv] $work]

    puts [join [figures $bench $sequencer $reset] "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {decimator_bench::main $argv} message]} {
        puts stderr "decimator_bench: $message"
        exit 1
    }
}
