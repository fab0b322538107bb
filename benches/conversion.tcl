# ============================================================================
# conversion.tcl    trim search, DC balance and one conversion
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl blocks.tcl]
source [file join $root tcl model.tcl]
source [file join $root tcl startup.tcl]
source [file join $root tcl logic_power.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set target_mu     0.525
set trim_temp     27
set length        128
set settle_cycles 32
set clock_period  0.5e-6
set cycle         2e-6
set ramp          10e-6

# Liberty of the logic at each process, for its power
set logic_libraries {
    tt typ_1p20V_25C
    ss slow_1p08V_125C
    ff fast_1p32V_m40C
}

# RST_N rises 100 ns after a CLK rising edge, and the analog resets open with
# it. The logic leaves reset through its two-flip-flop synchronizer on the
# second CLK rise after RST_N, so its first active edge is the third rise,
# 1.4 us after RST_N. The first shift follows three periods later and the
# decimator takes that bit one period after it, so DVALID comes
# SETTLE + 2 LEN bit cycles after the fourth period from that edge.
set reset_release 20.1e-6
set first_edge    21.5e-6
set first_valid   [expr {$first_edge + 4 * $clock_period * ($settle_cycles + 2 * $length)}]

# Numerical settings of the transient (conversion_deck.tcl); --reference
# runs the set that the chosen one is compared with.
source [file join $root benches conversion_deck.tcl]
set options [dict get $option_sets chosen]
if {[llength $argv] == 1 && [lindex $argv 0] eq "--reference"} {
    set options [dict get $option_sets reference]
} elseif {[llength $argv] != 0} {
    puts stderr "usage: conversion.tcl ?--reference?"
    exit 2
}

# Any failure ends the bench with its message on one line, so that the
# sign-off report quotes the cause rather than the line that raised it.
if {[catch {
set dir     [measure::setting DIR]
set header  [measure::setting HEADER]
set netlist [measure::setting NETLIST]
set corner  [measure::setting CORNER]
set vdd     [measure::number vdd [measure::setting VDD]]
set temp    [measure::number temp [measure::setting TEMP]]
set process [measure::setting PROCESS]
set ibias   [measure::number ibias [measure::setting IBIAS]]

# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

# d_cosim prints 'Error: time reversal ... in Icarus Shim VPI!' when ngspice
# backs up a step after Icarus has advanced, which happens at reltol 1e-4.
# Icarus cannot step back, so such a line is counted and printed as a figure
# that a row holds at zero; every other error line fails the run.
set time_reversals 0

proc run_deck {name text} {
    set deck [file join $::dir $name.sp]
    set log  [file join $::dir $name.log]
    set times [file join $::dir $name.times]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set failure [run_transient $deck $log $times]
    set handle [open $log r]
    set output [read $handle]
    close $handle
    foreach pattern {{too small} {aborted} {Error} {ERROR} {error:} {failed!} {Unable to open}} {
        foreach line [regexp -all -inline -line "^.*$pattern.*\$" $output] {
            if {[regexp {^Error: time reversal .* in Icarus Shim VPI!} $line]} {
                continue
            }
            error "ngspice stopped or failed in $name.sp at $::corner: $line"
        }
    }
    if {$failure ne ""} {
        error "ngspice failed on $name.sp at $::corner (see $log): $failure"
    }
    set ::time_reversals [regexp -all -line {^Error: time reversal .* in Icarus Shim VPI!} $output]
    set handle [open $times r]
    set ::cpu_seconds [measure::child_cpu_seconds [read $handle]]
    close $handle
    return $output
}

proc result {output key} {
    if {![regexp -line "^$key = (\\S+)\\s*$" $output -> value]} {
        error "no '$key' in the ngspice output"
    }
    return [measure::number $key $value]
}

# ----------------------------------------------------------------------------
# DC balance of the bridge
# ----------------------------------------------------------------------------
# X and Y are held at VT/2, as the loop holds them. The currents with no tap and
# with all four taps on give the balance; TS shorts a trim segment, so it is
# the inverse of the TRIM bit.

proc balance_deck {codes temperature} {
    set vdd $::vdd
    set text "* bridge balance
.include $::header
.include $::netlist
Vdd vdd 0 $vdd
Xcore vdd 0 x y ts0 ts1 ts2 s1 s2 s3 s4 j1 j2 j3 j4 vt bridge_core
Vts0 ts0 0 0
Vts1 ts1 0 0
Vts2 ts2 0 0
"
    foreach tap {1 2 3 4} {
        append text "Vs$tap s$tap 0 0\nVj$tap j$tap 0 $vdd\n"
    }
    append text "Ex xf 0 vt 0 0.5
Vx xf x 0
Ey yf 0 vt 0 0.5
Vy yf y 0
.control
option temp=$temperature
"
    foreach code $codes {
        foreach bit {0 1 2} {
            set level [expr {(($code >> $bit) & 1) ? 0 : $vdd}]
            append text "alter vts$bit dc=$level\n"
        }
        foreach state {0 4} {
            set select [expr {$state ? $vdd : 0}]
            set join   [expr {$state ? 0 : $vdd}]
            foreach tap {1 2 3 4} {
                append text "alter vs$tap dc=$select\nalter vj$tap dc=$join\n"
            }
            append text "op\nlet idiff = i(vx) - i(vy)\necho \"code${code}_i$state = \$&idiff\"\n"
        }
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

proc balances {codes temperature name} {
    set output [run_deck $name [balance_deck $codes $temperature]]
    set result [list]
    foreach code $codes {
        lappend result [measure::balance_mu [result $output code${code}_i0] \
            [result $output code${code}_i4]]
    }
    return $result
}

set trim_balances [balances {0 1 2 3 4 5 6 7} $trim_temp trim_search]
set code [measure::pick_trim $trim_balances $target_mu]
set mu_dc [lindex [balances [list $code] $temp balance] 0]

# ----------------------------------------------------------------------------
# Model at this corner
# ----------------------------------------------------------------------------
# The bench makes its own block figures at its corner and temperature, and
# the model converts from the same reset with the same LEN and settle count.

set nominal [list [dict create name nominal rsh_rhigh ""]]
lassign [blocks::simulate [file join $dir blocks] $header $netlist $vdd $ibias [list $temp] $nominal] \
    blocks block_cpu
set block_figures [dict get $blocks nominal]
if {[dict get $block_figures code] != $code} {
    error "the block simulation picked trim code [dict get $block_figures code], the trim search $code"
}
set model_parameters [model::parameters [lindex [dict get $block_figures points] 0] $vdd]
set model_dout [lindex [model::run [file join $dir model] $model_parameters $length 1] 0]
set characteristic [dict get [model::characteristic] coefficients]

# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------
# A run that ngspice stops is a failure of this corner, reported with its time.

# d_cosim runs the logic from Icarus's image; ngspice only warns when the
# image is missing and then runs the circuit with no logic at all.
set image [file join $root build rtl logic_cosim.vvp]
if {![file exists $image]} {
    error "no $image: 'make rtl' builds the logic that d_cosim runs"
}
set output [run_deck conversion [conversion_deck $code $options]]

lassign [measure::first_valid_word [file join $dir decimator_events.txt] 24] dvalid dout
if {abs($dvalid - $first_valid) > $clock_period / 2} {
    error "first DVALID at $dvalid s, expected at $first_valid s"
}
set density [measure::density $dout $length]

# The decimator's result must equal the window of the bits it took, up to and
# including the bit of the DVALID edge.
set taken [list]
foreach pair [measure::sampled_bits [measure::read_events [file join $dir bitstream_events.txt] 3]] {
    if {[lindex $pair 0] <= $dvalid} { lappend taken [lindex $pair 1] }
}
set expected_bits [expr {$settle_cycles + 2 * $length}]
if {[llength $taken] != $expected_bits} {
    error "the decimator took [llength $taken] bits up to DVALID, expected $expected_bits"
}
set window [measure::window_sum $taken $length]
if {$window != $dout} {
    error "DOUT $dout differs from the window of the bitstream, $window"
}
set rows [measure::read_wrdata [file join $dir supply.txt] 2]
set window_start [expr {$dvalid - 2 * $length * $cycle}]
set power [measure::average_power_uw $rows $vdd $window_start $dvalid]

# d_cosim draws no supply current, so the logic's power comes from OpenSTA on
# the routed netlist of make flow, with the activity of the bits that this
# conversion took, over the same window. The gate-level run must give the
# same DOUT.
if {![dict exists $logic_libraries $process]} {
    error "no logic Liberty for process '$process'"
}
set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
    sg13g2_stdcell_[dict get $logic_libraries $process].lib]
set logic [logic_power::estimate [file join $root build flow] $liberty $taken $length \
    [file join $dir logic_power]]
if {[dict get $logic dout] != $dout} {
    error "the routed logic's DOUT [dict get $logic dout] differs from the conversion's $dout"
}
set power_logic [dict get $logic power_uw]
set swing [measure::swing [result $output v1p_high] [result $output v1p_low] \
    [result $output v1m_high] [result $output v1m_low] [result $output vcm1]]
set vcm1_excursion [expr {[result $output vcm1_high] - [result $output vcm1_low]}]
set bridge_rows [measure::read_events [file join $dir bridge_events.txt] [dict size $driven_inputs]]
set reset_errors [startup::reset_errors $bridge_rows $reset_release [lmap node [dict keys $driven_inputs] {
    dict get $reset_levels $node
}]]
set latch [measure::latch_margin [measure::read_events [file join $dir latch_events.txt] 3] \
    $reset_release]
if {![regexp -line {^Transient timepoints = (\d+)} $output -> points]} {
    error "no time-point count in the ngspice output"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

puts [format "trim_code = %d" $code]
puts [format "mu_dc = %.5f" $mu_dc]
puts [format "mu_conversion = %.5f" $density]
puts [format "error_pct_fs = %.4f" [measure::error_pct_fs $density $mu_dc]]
puts [format "mu_model = %.5f" [measure::density $model_dout $length]]
puts [format "model_gap_pct_fs = %.4f" [measure::error_pct_fs $density [measure::density $model_dout $length]]]
puts [format "temperature_c = %.2f" [model::temperature $characteristic $density]]
puts [format "first_valid_us = %.3f" [expr {1e6 * $dvalid}]]
puts [format "power_uw = %.2f" [expr {$power + $power_logic}]]
puts [format "power_analog_uw = %.2f" $power]
puts [format "power_logic_uw = %.2f" $power_logic]
puts "power sources: analog from the ngspice supply current of the transistor circuit; logic from OpenSTA report_power on the routed netlist at [file tail $liberty], activity from the [dict get $logic activity]"
puts [format "v1_swing_mv = %.1f" [expr {1000.0 * $swing}]]
puts [format "vcm1_excursion_mv = %.1f" [expr {1000.0 * $vcm1_excursion}]]
puts [format "latch_margin_ns = %.1f" [expr {1e9 * $latch}]]
puts [format "time_reversals = %d" $time_reversals]
puts [format "logic_reset_errors = %d" $reset_errors]
puts [format "transient_cpu_s = %.0f" $cpu_seconds]
puts [format "transient_points = %d" $points]
} message]} {
    puts stderr "conversion: [lindex [split $message \n] 0]"
    exit 1
}
