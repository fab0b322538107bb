# ============================================================================
# test_measure.tcl    tests of the conversion measurements
# ============================================================================

source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. tcl measure.tcl]
set cases [file join [file dirname [info script]] cases]

# ----------------------------------------------------------------------------
# Balance
# ----------------------------------------------------------------------------

# i(k) = -2.1 uA + 1.0 uA k crosses zero at k = 2.1, mu = 0.525
check_near "balance" [measure::balance_mu -2.1e-6 1.9e-6] 0.525 1e-9
# a swapped pair of currents gives 1 - mu, not mu
check_near "balance swapped" [measure::balance_mu 1.9e-6 -2.1e-6] 0.475 1e-9
# a DAC of twice the strength halves mu
check_near "balance double DAC" [measure::balance_mu -2.1e-6 5.9e-6] 0.2625 1e-9
check_error "balance with no DAC" {measure::balance_mu 1e-6 1e-6}
check_error "balance garbled" {measure::balance_mu nan 1e-6}
check_error "balance missing" {measure::balance_mu "" 1e-6}

# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------

check_equal "trim ascending" [measure::pick_trim {0.30 0.40 0.51 0.62 0.70} 0.525] 2
check_equal "trim descending" [measure::pick_trim {0.70 0.62 0.51 0.40 0.30} 0.525] 2
check_equal "trim above all" [measure::pick_trim {0.1 0.2 0.3} 0.525] 2
check_equal "trim tie takes lower" [measure::pick_trim {0.5 0.55} 0.525] 0
check_error "trim empty" {measure::pick_trim {} 0.525}
check_error "trim garbled" {measure::pick_trim {0.1 x 0.3} 0.525}

# ----------------------------------------------------------------------------
# Density and error
# ----------------------------------------------------------------------------

check_near "density" [measure::density 8601 128] 0.52496 1e-5
check_near "density full" [measure::density 16384 128] 1.0 1e-12
check_error "density above full scale" {measure::density 16385 128}
check_error "density negative" {measure::density -1 128}
check_error "density zero length" {measure::density 10 0}
check_near "error" [measure::error_pct_fs 0.5280 0.5250] 0.3 1e-9
check_near "error other sign" [measure::error_pct_fs 0.5220 0.5250] 0.3 1e-9
check_error "error garbled" {measure::error_pct_fs abc 0.5}

# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

# 40 uA for the first half, 0 for the second: 20 uA on average at 1.2 V
set rows {{0 40e-6} {1e-6 40e-6} {1e-6 0} {2e-6 0}}
check_near "power half duty" [measure::average_power_uw $rows 1.2 0 2e-6] 24.0 1e-6
check_near "power first half" [measure::average_power_uw $rows 1.2 0 1e-6] 48.0 1e-6
# a ramp from 0 to 10 uA averages 5 uA
set ramp {{0 0} {1e-6 10e-6}}
check_near "power ramp" [measure::average_power_uw $ramp 1.0 0 1e-6] 5.0 1e-6
check_error "power window outside data" {measure::average_power_uw $ramp 1.0 0 2e-6}
check_error "power empty window" {measure::average_power_uw $ramp 1.0 1e-6 1e-6}

set rows [measure::read_wrdata [file join $cases supply_current.txt] 2]
check_near "power from file" [measure::average_power_uw $rows 1.2 0 4e-6] 30.0 1e-6
check_error "wrdata missing" {measure::read_wrdata [file join $cases no_such_file.txt] 2}
check_error "wrdata garbled" {measure::read_wrdata [file join $cases garbled_wrdata.txt] 2}

# ----------------------------------------------------------------------------
# Swing
# ----------------------------------------------------------------------------

check_near "swing high side" [measure::swing 0.85 0.45 0.75 0.40 0.6] 0.25 1e-12
check_near "swing low side" [measure::swing 0.75 0.40 0.85 0.45 0.6] 0.25 1e-12
check_near "swing below" [measure::swing 0.70 0.30 0.65 0.50 0.6] 0.30 1e-12
check_error "swing swapped extremes" {measure::swing 0.45 0.85 0.75 0.40 0.6}
check_error "swing garbled" {measure::swing 0.85 x 0.75 0.40 0.6}

# ----------------------------------------------------------------------------
# Decimator events
# ----------------------------------------------------------------------------

# DVALID rises at 596.0055 us with DOUT 1011 (11); the row before holds 1000
set result [measure::first_valid_word [file join $cases decimator_events.txt] 4]
check_near "first valid time" [lindex $result 0] 5.960055e-4 1e-12
check_equal "first valid word" [lindex $result 1] 11
check_error "events with unknown bit" \
    {measure::first_valid_word [file join $cases decimator_events_unknown.txt] 4}
check_error "events with a short row" \
    {measure::first_valid_word [file join $cases decimator_events_short.txt] 4}
check_error "events without DVALID" \
    {measure::first_valid_word [file join $cases decimator_events_never.txt] 4}
check_error "events missing" {measure::first_valid_word [file join $cases no_events.txt] 4}

# ----------------------------------------------------------------------------
# Latch to flip-flop margin
# ----------------------------------------------------------------------------

# Clock rises every 2 us and falls 1 us later. Phase 3 (phase3_n low) starts
# at the rise at 2 and ends at the rise at 4, and again from 6 to 8, so only
# the rises at 4 and 8 sample. The decision moves at 3.1 and 6.5 us: margins
# 0.9 and 1.5 us. A change at 5.2 us precedes the non-sampling rise at 6.
proc latch_rows {first second} {
    return [list \
        {0.0 0 U 1} {1.0 0 0 1} {2.0 1 0 0} {2.5 0 0 0} [list $first 0 1 0] \
        {4.0 1 1 1} {5.0 0 1 1} {5.2 0 0 1} {6.0 1 0 0} {7.0 0 0 0} \
        [list $second 0 1 0] {8.0 1 1 1} {9.0 0 1 1}]
}
check_near "latch margin" [measure::latch_margin [latch_rows 3.1 6.5] 0.5] 0.9 1e-12
check_near "latch margin other order" [measure::latch_margin [latch_rows 3.5 7.1] 0.5] 0.5 1e-12
check_near "latch margin after start" [measure::latch_margin [latch_rows 3.1 6.5] 5.0] 1.5 1e-12
# a change on the sampling edge itself leaves no margin
set rows [latch_rows 3.1 6.5]
lset rows 5 {4.0 1 0 1}
check_near "latch change at the edge" [measure::latch_margin $rows 0.5] 0.0 1e-12
check_error "latch no edge" {measure::latch_margin [latch_rows 3.1 6.5] 9.5}
check_error "latch unknown decision" {measure::latch_margin {{0 0 U 1} {1 0 U 0} {2 1 U 1}} 0}

set rows [measure::read_events [file join $cases latch_events.txt] 3]
check_equal "events row count" [llength $rows] 7
check_near "events time" [lindex $rows 1 0] 2e-6 1e-15
check_equal "events levels" [lrange [lindex $rows 1] 1 end] {1 U 0}
check_near "latch margin from file" [measure::latch_margin $rows 0] 1.55e-6 1e-12
check_error "events missing" {measure::read_events [file join $cases no_such_file.txt] 3}
check_error "events garbled" {measure::read_events [file join $cases latch_events_garbled.txt] 3}
check_error "events wrong width" {measure::read_events [file join $cases latch_events.txt] 2}

# ----------------------------------------------------------------------------
# CPU time
# ----------------------------------------------------------------------------

check_near "cpu children" [measure::child_cpu_seconds "0m0.004s 0m0.001s\n1m2.500s 0m0.250s"] 62.75 1e-9
check_near "cpu shell ignored" [measure::child_cpu_seconds "5m0.000s 0m0.000s\n0m1.000s 0m0.000s"] 1.0 1e-9
check_error "cpu one line" {measure::child_cpu_seconds "0m1.000s 0m0.000s"}
check_error "cpu garbled" {measure::child_cpu_seconds "0m0.0s 0m0.0s\n1.5s 0m0.1s"}
check_error "cpu empty" {measure::child_cpu_seconds ""}

# ----------------------------------------------------------------------------
# Sampled bits and the sinc2 window
# ----------------------------------------------------------------------------

# CLK rises at 1, 2, 3 and 4; STROBE is high before the rises at 2 and 4 and
# changes on the rises themselves, as the logic's outputs do. BS is 1 before
# the rise at 2 and 0 before the rise at 4, so the bits are 1 then 0.
set rows {
    {0.0 0 0 0} {1.0 1 1 1} {1.5 0 1 1} {2.0 1 0 0} {2.5 0 0 0}
    {3.0 1 0 1} {3.5 0 0 1} {4.0 1 1 0} {4.5 0 1 0}
}
set bits [measure::sampled_bits $rows]
check_equal "sampled bit count" [llength $bits] 2
check_equal "sampled bits in order" [lmap pair $bits {lindex $pair 1}] {1 0}
check_near "sampled time" [lindex $bits 1 0] 4.0 1e-12
check_error "sampled unknown bit" {measure::sampled_bits {{0 0 U 1} {1 1 0 0}}}

check_equal "window of ones" [measure::window_sum [lrepeat 8 1] 4] 16
check_equal "window newest weight" [measure::window_sum {0 0 0 0 0 0 0 1} 4] 1
check_equal "window peak weight" [measure::window_sum {0 0 0 0 1 0 0 0} 4] 4
check_equal "window oldest weight" [measure::window_sum {1 0 0 0 0 0 0 0} 4] 0
check_equal "window older bits ignored" [measure::window_sum {1 1 0 0 0 0 1 0 0 0} 4] 4
check_error "window too short" {measure::window_sum {1 0 1} 4}
check_error "window garbled bit" {measure::window_sum {1 0 x 1 0 1 1 0} 4}
check_error "window zero length" {measure::window_sum {1 0} 0}

# ----------------------------------------------------------------------------
# Settings from signoff
# ----------------------------------------------------------------------------

set env(SIGNOFF_TESTSETTING) 1.08
check_equal setting_given [measure::setting TESTSETTING] 1.08
set env(SIGNOFF_TESTSETTING) ""
check_error setting_empty {measure::setting TESTSETTING}
unset env(SIGNOFF_TESTSETTING)
check_error setting_missing {measure::setting TESTSETTING}

finish
