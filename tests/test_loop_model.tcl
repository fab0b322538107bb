# ============================================================================
# test_loop_model.tcl    tests of the discrete-time loop model
# ============================================================================

source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. tcl loop_model.tcl]

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

# Plain second-order noise transfer: at z = 1 the loop filter needs 4 A = 1,
# and the solved numerator must equal 2 z^-1 - z^-2 term by term.
set plain [loop::solve 0.0 0.0]
check_near "plain A" [dict get $plain A] 0.25 1e-9
check_near "plain B" [dict get $plain B] 0.8125 1e-9
check_near "plain g1" [lindex [dict get $plain g] 0] -1.328125 1e-9

set coefficients [loop::solve 0.5 0.4]
set a [dict get $coefficients A]
set b [dict get $coefficients B]
set g [dict get $coefficients g]
set d1 [dict get $coefficients d1]
set d2 [dict get $coefficients d2]
check_near "DC condition" [expr {4.0 * $a}] [expr {1.0 + $d1 + $d2}] 1e-9

set delay_fir [loop::polymul {0.25 0.75} {0.0 1.0 1.0 1.0 1.0}]
set numerator [loop::pad [lmap x $delay_fir {expr {$a * $x}}] 7]
set second [loop::polymul $delay_fir {1.0 -1.0}]
set remainder [list 0.0]
foreach gk $g { lappend remainder [expr {$b / 2.0 - $gk}] }
set third [loop::polymul $remainder [loop::polymul {1.0 -1.0} {1.0 -1.0}]]
set total [list]
for {set i 0} {$i < 7} {incr i} {
    lappend total [expr {[lindex $numerator $i] + $b * [lindex [loop::pad $second 7] $i] \
        + [lindex [loop::pad $third 7] $i]}]
}
check_near "numerator z^-1" [lindex $total 1] [expr {$d1 + 2.0}] 1e-9
check_near "numerator z^-2" [lindex $total 2] [expr {$d2 - 1.0}] 1e-9
check_near "numerator z^-5" [lindex $total 5] 0.0 1e-9

# ----------------------------------------------------------------------------
# Loop runs: the density follows mu, and a flipped feedback sign cannot
# ----------------------------------------------------------------------------

set alpha 0.173
foreach mu {0.2 0.6} {
    set result [loop::run $coefficients $alpha $mu 1.0 2000]
    check_near "density at mu $mu" [dict get $result density] $mu 2e-3
}
set flipped [dict replace $coefficients A [expr {-$a}] B [expr {-$b}] \
    g [lmap x $g {expr {-$x}}]]
set result [loop::run $flipped $alpha 0.3 1.0 2000]
check "flipped sign fails to track" {abs([dict get $result density] - 0.3) > 0.05}

# u1 swing grows with alpha: a factor of 2 in alpha must show
set small [loop::run $coefficients $alpha 0.525 0.7 2000]
set large [loop::run $coefficients $alpha 0.525 1.4 2000]
check "u1 swing scales with alpha" \
    {[dict get $large u1max] > 1.5 * [dict get $small u1max]}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

check_error "mu above 1" {loop::run $coefficients $alpha 1.2 1.0 1000}
check_error "negative scale" {loop::run $coefficients $alpha 0.5 -1.0 1000}
check_error "garbled mu" {loop::run $coefficients $alpha abc 1.0 1000}
check_error "radius of 1" {loop::solve 1.0 0.0}
check_error "too few cycles" {loop::run $coefficients $alpha 0.5 1.0 100}

finish
