# ============================================================================
# loop_model.tcl    discrete-time model of the modulator loop
# ============================================================================
#
# Cycle n runs from nT to (n+1)T. V1 (u1) is sampled at nT + T/4 for the SC
# integrator and read again at nT + 3T/4 by the passive sum. The decision y[n]
# enters the FIR-DAC at (n+1)T, so D[n] = y[n-1] + ... + y[n-4] flows over the
# whole of cycle n.
#
#   s[n]  = s[n-1] - alpha (0.75 (D[n-1] - 4 mu) + 0.25 (D[n] - 4 mu))
#   h[n]  = s[n] - 0.5 alpha (D[n] - 4 mu)
#   u2[n] = u2[n-1] + s[n]
#   q[n]  = w2 u2[n] + wf h[n] + sum_k g_k (2 y[n-k] - 1)
#   y[n]  = q[n] > 0
#
# With A = w2 alpha / 2 and B = wf alpha / 2 the linearised loop filter is
# L(z) = [A d F + B d F (1 - z^-1) + (B/2 F - G)(1 - z^-1)^2] / (1 - z^-1)^2,
# d = 0.25 + 0.75 z^-1, F = z^-1 + ... + z^-4, and it is matched to
# 1/NTF - 1 for NTF = (1 - z^-1)^2 / (1 + d1 z^-1 + d2 z^-2).

package require Tcl 8.6
package require math::linearalgebra

namespace eval loop {
    variable taps 4
}

# ----------------------------------------------------------------------------
# Polynomials in z^-1, as coefficient lists
# ----------------------------------------------------------------------------

proc loop::polymul {a b} {
    set result [lrepeat [expr {[llength $a] + [llength $b] - 1}] 0.0]
    set i 0
    foreach x $a {
        set j 0
        foreach y $b {
            lset result [expr {$i + $j}] [expr {[lindex $result [expr {$i + $j}]] + $x * $y}]
            incr j
        }
        incr i
    }
    return $result
}

proc loop::pad {poly length} {
    while {[llength $poly] < $length} { lappend poly 0.0 }
    return [lrange $poly 0 [expr {$length - 1}]]
}

# ----------------------------------------------------------------------------
# Coefficients for a noise transfer with poles at radius r, angle theta
# ----------------------------------------------------------------------------

proc loop::solve {radius theta} {
    if {![string is double -strict $radius] || ![string is double -strict $theta]} {
        error "loop::solve: radius and angle must be numbers"
    }
    if {$radius < 0 || $radius >= 1} {
        error "loop::solve: pole radius $radius is outside 0 to 1"
    }
    set d1 [expr {-2.0 * $radius * cos($theta)}]
    set d2 [expr {$radius * $radius}]
    set target [pad [list 0.0 [expr {$d1 + 2.0}] [expr {$d2 - 1.0}]] 7]

    set fir   {0.0 1.0 1.0 1.0 1.0}
    set delay {0.25 0.75}
    set diff  {1.0 -1.0}
    set diff2 [polymul $diff $diff]

    set columns [list]
    lappend columns [pad [polymul $delay $fir] 7]
    lappend columns [pad [polymul [polymul $delay $fir] $diff] 7]
    for {set k 1} {$k <= 4} {incr k} {
        set shift [concat [lrepeat $k 0.0] 1.0]
        lappend columns [pad [polymul $shift $diff2] 7]
    }

    # rows z^-1 .. z^-6; z^0 is zero on both sides
    set matrix [list]
    for {set row 1} {$row <= 6} {incr row} {
        set line [list]
        foreach column $columns { lappend line [lindex $column $row] }
        lappend matrix $line
    }
    set solution [math::linearalgebra::solveGauss $matrix [lrange $target 1 6]]

    set a [lindex $solution 0]
    set b [lindex $solution 1]
    set g [list]
    foreach h [lrange $solution 2 5] { lappend g [expr {$b / 2.0 - $h}] }
    return [dict create A $a B $b g $g d1 $d1 d2 $d2]
}

# ----------------------------------------------------------------------------
# Time-domain run of the one-bit loop
# ----------------------------------------------------------------------------
# alpha is the differential step of V1 for one unit of error current over one
# cycle, in volts; scale moves it from the value the coefficients assumed.

proc loop::run {coefficients alpha mu scale cycles {skip 200}} {
    foreach {name value} [list mu $mu scale $scale alpha $alpha cycles $cycles] {
        if {![string is double -strict $value]} { error "loop::run: $name is not a number" }
    }
    if {$mu < 0 || $mu > 1} { error "loop::run: mu $mu is outside 0 to 1" }
    if {$scale <= 0 || $alpha <= 0} { error "loop::run: alpha and scale must be positive" }
    if {$cycles <= $skip} { error "loop::run: $cycles cycles leave nothing after $skip" }

    set w2 [expr {2.0 * [dict get $coefficients A] / $alpha}]
    set wf [expr {2.0 * [dict get $coefficients B] / $alpha}]
    set g  [dict get $coefficients g]
    set step [expr {$alpha * $scale}]

    set s 0.0
    set u2 0.0
    set bits {1 0 1 0}
    set previous 2
    set ones 0
    set u1max 0.0
    set u2max 0.0
    for {set n 0} {$n < $cycles} {incr n} {
        set dac [expr {[lindex $bits 0] + [lindex $bits 1] + [lindex $bits 2] + [lindex $bits 3]}]
        set s [expr {$s - $step * (0.75 * ($previous - 4.0 * $mu) + 0.25 * ($dac - 4.0 * $mu))}]
        set h [expr {$s - 0.5 * $step * ($dac - 4.0 * $mu)}]
        set u2 [expr {$u2 + $s}]
        set q [expr {$w2 * $u2 + $wf * $h}]
        foreach gk $g bit $bits { set q [expr {$q + $gk * (2 * $bit - 1)}] }
        set y [expr {$q > 0 ? 1 : 0}]
        set bits [concat $y [lrange $bits 0 2]]
        set previous $dac
        if {$n >= $skip} {
            incr ones $y
            set u1max [expr {max($u1max, abs($s), abs($h))}]
            set u2max [expr {max($u2max, abs($u2))}]
        }
    }
    set density [expr {double($ones) / ($cycles - $skip)}]
    return [dict create density $density u1max $u1max u2max $u2max]
}

# ----------------------------------------------------------------------------
# Capacitor ratios of the passive sum
# ----------------------------------------------------------------------------
# alpha_per_vdd is alpha / VDD at typical; the compensation steps by VDD.

proc loop::ratios {coefficients alpha_per_vdd} {
    set b [dict get $coefficients B]
    set ratios [list]
    foreach gk [dict get $coefficients g] {
        lappend ratios [expr {abs($gk) * $alpha_per_vdd / (2.0 * $b)}]
    }
    return [dict create cg_over_cf $ratios ca_cs_c2_over_cf [expr {[dict get $coefficients A] / $b}]]
}

# ----------------------------------------------------------------------------
# Design point and grid check
# ----------------------------------------------------------------------------

proc loop::design {} {
    # alpha = VT T / (Ru C1), VT = 0.64 VDD, T = 2 us, Ru = 370 kOhm, C1 = 54 pF
    set alpha_per_vdd [expr {0.64 * 2e-6 / (370e3 * 54e-12)}]
    set alpha [expr {1.2 * $alpha_per_vdd}]
    set coefficients [solve 0.5 0.4]
    return [dict create coefficients $coefficients alpha $alpha alpha_per_vdd $alpha_per_vdd]
}

proc loop::grid {design {cycles 3000}} {
    set coefficients [dict get $design coefficients]
    set alpha [dict get $design alpha]
    set rows [list]
    foreach scale {0.7 1.0 1.5} {
        foreach mu {0.1 0.19 0.35 0.525 0.7 0.81 0.9} {
            set result [run $coefficients $alpha $mu $scale $cycles]
            lappend rows [list $scale $mu [dict get $result density] \
                [dict get $result u1max] [dict get $result u2max]]
        }
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set design [loop::design]
    set coefficients [dict get $design coefficients]
    puts [format "A        = %.5f" [dict get $coefficients A]]
    puts [format "B        = %.5f" [dict get $coefficients B]]
    puts "g        = [lmap x [dict get $coefficients g] {format %.5f $x}]"
    set ratios [loop::ratios $coefficients [dict get $design alpha_per_vdd]]
    puts "Cg/CF    = [lmap x [dict get $ratios cg_over_cf] {format %.4f $x}]"
    puts [format "CA Cs/C2 / CF = %.4f" [dict get $ratios ca_cs_c2_over_cf]]
    puts [format "%6s %6s %8s %8s %8s" scale mu density u1max_v u2max]
    set worst 0.0
    foreach row [loop::grid $design] {
        lassign $row scale mu density u1max u2max
        puts [format "%6.2f %6.3f %8.4f %8.3f %8.3f" $scale $mu $density $u1max $u2max]
        set worst [expr {max($worst, abs($density - $mu))}]
    }
    puts [format "worst_density_error = %.5f" $worst]
}
