# ============================================================================
# conversion.tcl    trim search, DC balance and one conversion
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set target_mu     0.525
set trim_temp     27
set length        128
set settle_cycles 32
set cycle         2e-6
set ramp          10e-6

# RST_N rises 100 ns after a CLK rising edge, clear of the flip-flops' recovery
# window, as a synchronised reset would.
set reset_release 20.1e-6

proc setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

set dir     [setting DIR]
set header  [setting HEADER]
set netlist [setting NETLIST]
set vdd     [measure::number vdd [setting VDD]]
set temp    [measure::number temp [setting TEMP]]
set ibias   [measure::number ibias [setting IBIAS]]
set first_valid [expr {$reset_release + ($settle_cycles + 2 * $length) * $cycle}]

# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

proc run_deck {name text} {
    set deck [file join $::dir $name.sp]
    set log  [file join $::dir $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $name.sp (see $log): $message"
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle
    foreach pattern {{too small} {aborted} {Error} {ERROR} {error:} {failed!}} {
        if {[regexp -line "^.*$pattern.*\$" $output line]} {
            error "ngspice reported a failure in $name.sp: $line"
        }
    }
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
# Conversion
# ----------------------------------------------------------------------------

# ngspice sometimes stops at a clock edge with a timestep too small, at a
# point that depends on the step sequence. Such a run is repeated, at most
# three times in all, with another maximum step; any other failure ends the
# bench.
source [file join $root benches conversion_deck.tcl]
set attempts 0
foreach max_step {100n 70n 140n} {
    incr attempts
    if {![catch {run_deck conversion_$attempts [conversion_deck $code $max_step]} output]} {
        break
    }
    if {![string match "*too small*" $output] || $attempts == 3} {
        error $output
    }
    puts stderr "conversion with a maximum step of $max_step stopped: [string map {= :} $output]"
}
lassign [measure::first_valid_word [file join $dir decimator_events.txt] 24] dvalid dout
if {abs($dvalid - $first_valid) > 2 * $cycle} {
    error "first DVALID at $dvalid s, expected near $first_valid s"
}
set density [measure::density $dout $length]
set rows [measure::read_wrdata [file join $dir supply.txt] 2]
set window_start [expr {$dvalid - 2 * $length * $cycle}]
set power [measure::average_power_uw $rows $vdd $window_start $dvalid]
set swing [measure::swing [result $output v1p_high] [result $output v1p_low] \
    [result $output v1m_high] [result $output v1m_low] [result $output vcm1]]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

puts [format "trim_code = %d" $code]
puts [format "attempts = %d" $attempts]
puts [format "mu_dc = %.5f" $mu_dc]
puts [format "mu_conversion = %.5f" $density]
puts [format "error_pct_fs = %.4f" [measure::error_pct_fs $density $mu_dc]]
puts [format "power_analog_uw = %.2f" $power]
puts [format "v1_swing_mv = %.1f" [expr {1000.0 * $swing}]]
if {[regexp -line {^Total analysis time \(seconds\) = (\S+)} $output -> seconds]} {
    puts [format "transient_cpu_s = %.0f" $seconds]
}
