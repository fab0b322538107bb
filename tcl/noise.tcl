# ============================================================================
# noise.tcl    input-referred noise, sinc2 band and noise sequences
# ============================================================================

package require Tcl 8.6

namespace eval noise {
    variable pi [expr {acos(-1.0)}]
    variable modulus 2147483647
    variable state 1
}

proc noise::number {name value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$name is not a number: '$value'"
    }
    return $value
}

# ----------------------------------------------------------------------------
# ngspice ASCII rawfile
# ----------------------------------------------------------------------------
# The result holds the variable names in file order and one list of values
# for each of them. Names repeat in a noise plot (a device may list two
# generators under one name), so values are kept by position.

proc noise::read_raw {path} {
    if {![file readable $path]} {
        error "no noise output $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    if {![regexp -line {^Flags:\s*(.*)$} $text -> flags] || [string trim $flags] ne "real"} {
        error "$path is not a real ASCII rawfile"
    }
    if {![regexp -line {^No\. Variables:\s*(\d+)\s*$} $text -> count]
            || ![regexp -line {^No\. Points:\s*(\d+)\s*$} $text -> points]} {
        error "$path lacks its variable or point count"
    }
    set start [string first "\nVariables:" $text]
    set values_start [string first "\nValues:" $text]
    if {$start < 0 || $values_start < $start} {
        error "$path lacks its Variables or Values section"
    }

    set names [list]
    set types [list]
    foreach line [split [string range $text [expr {$start + 11}] $values_start] \n] {
        if {[string trim $line] eq ""} { continue }
        if {[llength $line] < 3 || ![string is integer -strict [lindex $line 0]]
                || [lindex $line 0] != [llength $names]} {
            error "$path has an unreadable variable line '[string trim $line]'"
        }
        lappend names [lindex $line 1]
        lappend types [lindex $line 2]
    }
    if {[llength $names] != $count} {
        error "$path lists [llength $names] variables, expected $count"
    }

    set tokens [regexp -all -inline {\S+} [string range $text [expr {$values_start + 8}] end]]
    if {[llength $tokens] != $points * ($count + 1)} {
        error "$path holds [llength $tokens] values, expected [expr {$points * ($count + 1)}]"
    }
    set columns [lrepeat $count {}]
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $tokens $position] ne $point} {
            error "$path point $point is out of order"
        }
        incr position
        for {set k 0} {$k < $count} {incr k} {
            set value [lindex $tokens $position]
            number "[lindex $names $k] at point $point" $value
            lset columns $k end+1 $value
            incr position
        }
    }
    return [dict create names $names types $types columns $columns]
}

proc noise::column {raw name} {
    set index [lsearch -exact [dict get $raw names] $name]
    if {$index < 0} {
        error "the noise output has no $name"
    }
    return [lindex [dict get $raw columns] $index]
}

# ----------------------------------------------------------------------------
# Contributions by group
# ----------------------------------------------------------------------------
# ngspice lists each device's output noise as onoise_DEVICE and its
# generators as onoise_DEVICE_GENERATOR. A name that heads others in this way
# is a device total. The totals must add up to onoise_spectrum, which catches
# a generator taken for a device or a device left out.

proc noise::device_totals {names} {
    set totals [list]
    set sorted [lsort -unique [lsearch -all -inline -glob $names onoise_*]]
    set length [llength $sorted]
    for {set k 0} {$k < $length} {incr k} {
        set name [lindex $sorted $k]
        if {$name eq "onoise_spectrum"} { continue }
        for {set j [expr {$k + 1}]} {$j < $length} {incr j} {
            set other [lindex $sorted $j]
            if {![string equal -length [string length $name] $name $other]} { break }
            if {[string index $other [string length $name]] eq "_"} {
                lappend totals $name
                break
            }
        }
    }
    return $totals
}

# classify is a command prefix that maps a device path (the name without
# onoise_) to a group. The result maps each group to its output density.
proc noise::group_densities {raw classify} {
    set names [dict get $raw names]
    set columns [dict get $raw columns]
    set output [column $raw onoise_spectrum]
    set points [llength $output]
    set groups [dict create]
    set sum [lrepeat $points 0.0]
    foreach name [device_totals $names] {
        set index [lsearch -exact $names $name]
        set group [{*}$classify [string range $name 7 end]]
        if {![dict exists $groups $group]} {
            dict set groups $group [lrepeat $points 0.0]
        }
        set values [lindex $columns $index]
        dict set groups $group [lmap a [dict get $groups $group] b $values {expr {$a + $b}}]
        set sum [lmap a $sum b $values {expr {$a + $b}}]
    }
    if {[dict size $groups] == 0} {
        error "the noise output lists no device"
    }
    foreach total $output part $sum {
        if {$total <= 0 || abs($part - $total) > 1e-6 * $total} {
            error "the devices add up to $part, not the output noise $total"
        }
    }
    return $groups
}

# Shares of each group in the in-band input-referred power. The densities
# must be in V^2/Hz, which ngspice writes under sqrnoise. Every group's
# output density is referred to the input by the same gain, the ratio of
# inoise_spectrum to onoise_spectrum. The result holds the total in-band
# power (V^2) and each group's share in percent.
proc noise::inband_shares {raw groups length cycle low} {
    set index [lsearch -exact [dict get $raw names] inoise_spectrum]
    if {$index >= 0 && [lindex [dict get $raw types] $index] ne "voltage^2-density"} {
        error "the input-referred noise is not a power density (set sqrnoise)"
    }
    set frequencies [column $raw frequency]
    set input [column $raw inoise_spectrum]
    set output [column $raw onoise_spectrum]
    set lists [list $input]
    set names [dict keys $groups]
    foreach name $names {
        lappend lists [lmap part [dict get $groups $name] in $input out $output {
            expr {$part * $in / $out}
        }]
    }
    set powers [inband_powers $frequencies $lists $length $cycle $low]
    set total [lindex $powers 0]
    if {$total <= 0} {
        error "the input-referred noise has no power in band"
    }
    set shares [dict create]
    set sum 0.0
    foreach name $names power [lrange $powers 1 end] {
        dict set shares $name [expr {100.0 * $power / $total}]
        set sum [expr {$sum + $power}]
    }
    if {abs($sum / $total - 1.0) > 5e-3} {
        error "the groups give [expr {100.0 * $sum / $total}] % of the in-band noise"
    }
    return [dict create power $total shares $shares]
}

# ----------------------------------------------------------------------------
# Bridge core devices
# ----------------------------------------------------------------------------
# The result maps each instance of the bridge_core subcircuit in a netlist
# (schematic or extracted) to the subcircuit it calls, so that rsil and
# rhigh are told apart by kind and not by instance name.

proc noise::core_devices {path {cell bridge_core}} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set inside 0
    set found 0
    set kinds [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} { continue }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq $cell}]
            if {$inside} { set found 1 }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ne "x"} { continue }
        set kind ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} { break }
            set kind [string tolower $word]
        }
        dict set kinds $first $kind
    }
    if {!$found} {
        error "no subcircuit $cell in $path"
    }
    foreach kind {rsil rhigh} {
        if {$kind ni [dict values $kinds]} {
            error "no $kind device in $cell of $path"
        }
    }
    return $kinds
}

# ngspice names a device by its letter and the instances from the top, as
# n.xcore.xr3.nr1 or r.xc1p.r1. The first instance picks the block, and in
# the bridge core the second picks the kind.
proc noise::device_group {kinds path} {
    set parts [split $path .]
    switch -- [lindex $parts 1] {
        xota1 { return ota1 }
        xbias { return bias }
        xc1p - xc1m { return c1 }
        xcore {
            set kind ""
            if {[dict exists $kinds [lindex $parts 2]]} {
                set kind [dict get $kinds [lindex $parts 2]]
            }
            switch -glob -- $kind {
                rsil { return rsil }
                rhigh { return rhigh }
                sg13_*mos { return switches }
            }
        }
    }
    return other
}

# Every analysis of the log must have used the Sparse solver, because KLU
# breaks .noise.
proc noise::check_solver {log} {
    set solvers [regexp -all -inline -line {^Using (\S+)[^\n]* as Direct Linear Solver} $log]
    if {[llength $solvers] == 0} {
        error "the ngspice log names no linear solver"
    }
    foreach {line name} $solvers {
        if {$name ne "SPARSE"} {
            error "ngspice used $name, not the Sparse solver"
        }
    }
}

# ----------------------------------------------------------------------------
# sinc2 band
# ----------------------------------------------------------------------------
# Power response of the sinc2 decimator of half length LEN, one bit each
# cycle: the triangle of 2 LEN - 1 weights, normalised to 1 at DC.

proc noise::sinc2_gain {frequency length cycle} {
    variable pi
    set x [expr {$pi * $frequency * $cycle}]
    set denominator [expr {$length * sin($x)}]
    if {abs($denominator) < 1e-300} {
        return 1.0
    }
    return [expr {pow(sin($length * $x) / $denominator, 4)}]
}

# Value of a density between its points: a straight line in log-log where
# both ends are positive, else in linear terms.
proc noise::interpolate {frequencies densities frequency {hint 0}} {
    set last [expr {[llength $frequencies] - 1}]
    set k $hint
    while {$k < $last - 1 && [lindex $frequencies [expr {$k + 1}]] < $frequency} { incr k }
    set f0 [lindex $frequencies $k]
    set f1 [lindex $frequencies [expr {$k + 1}]]
    set s0 [lindex $densities $k]
    set s1 [lindex $densities [expr {$k + 1}]]
    if {$s0 > 0 && $s1 > 0} {
        set value [expr {exp(log($s0) + log($s1 / $s0) * log($frequency / $f0) / log($f1 / $f0))}]
    } else {
        set value [expr {$s0 + ($s1 - $s0) * ($frequency - $f0) / ($f1 - $f0)}]
    }
    return [list $value $k]
}

# Power of each density (V^2/Hz, one-sided) through the sinc2 response from
# low up to half the bit rate. The grid takes 2 % steps at low frequency and
# 32 steps a lobe of the response above, with the trapezoid rule.
proc noise::inband_powers {frequencies density_lists length cycle low} {
    number low $low
    number cycle $cycle
    if {![string is integer -strict $length] || $length < 1} {
        error "decimator length must be a positive integer: '$length'"
    }
    set high [expr {0.5 / $cycle}]
    if {[llength $frequencies] < 2} {
        error "a density needs at least two points"
    }
    set previous 0.0
    foreach frequency $frequencies {
        number frequency $frequency
        if {$frequency <= $previous} {
            error "noise frequencies must rise: $frequency after $previous"
        }
        set previous $frequency
    }
    if {$low < [lindex $frequencies 0] || $high > [lindex $frequencies end] || $low >= $high} {
        error "the density spans [lindex $frequencies 0] to [lindex $frequencies end] Hz,\
            not $low to $high Hz"
    }
    foreach densities $density_lists {
        if {[llength $densities] != [llength $frequencies]} {
            error "[llength $densities] densities against [llength $frequencies] frequencies"
        }
        foreach value $densities {
            number density $value
            if {$value < 0} { error "negative noise density $value" }
        }
    }

    set lobe_step [expr {1.0 / ($length * $cycle) / 32.0}]
    set grid [list $low]
    set frequency $low
    while {$frequency < $high} {
        set frequency [expr {min($high, $frequency + min(0.02 * $frequency, $lobe_step))}]
        lappend grid $frequency
    }
    set gains [lmap frequency $grid {sinc2_gain $frequency $length $cycle}]

    set powers [list]
    foreach densities $density_lists {
        set hint 0
        set total 0.0
        set f_last ""
        set y_last ""
        foreach frequency $grid gain $gains {
            lassign [interpolate $frequencies $densities $frequency $hint] value hint
            set y [expr {$value * $gain}]
            if {$f_last ne ""} {
                set total [expr {$total + 0.5 * ($y + $y_last) * ($frequency - $f_last)}]
            }
            set f_last $frequency
            set y_last $y
        }
        lappend powers $total
    }
    return $powers
}

proc noise::inband_power {frequencies densities length cycle low} {
    return [lindex [inband_powers $frequencies [list $densities] $length $cycle $low] 0]
}

# ----------------------------------------------------------------------------
# White plus flicker
# ----------------------------------------------------------------------------
# S(f) = white + flicker (1 Hz / f)^alpha, in V^2/Hz. For each alpha on a
# grid of 0.005 from 0.5 to 1.5 the two levels come from linear least
# squares on the relative error, and the alpha with the least residual wins.

proc noise::fit {frequencies densities low high} {
    set chosen [list]
    foreach frequency $frequencies density $densities {
        number frequency $frequency
        number density $density
        if {$frequency >= $low && $frequency <= $high} {
            if {$density <= 0} {
                error "noise density $density at $frequency Hz is not positive"
            }
            lappend chosen $frequency $density
        }
    }
    if {[llength $chosen] < 8} {
        error "fewer than four noise points from $low to $high Hz"
    }
    set best ""
    for {set step 0} {$step <= 200} {incr step} {
        set alpha [expr {0.5 + 0.005 * $step}]
        set a11 0.0; set a12 0.0; set a22 0.0; set b1 0.0; set b2 0.0
        foreach {frequency density} $chosen {
            set x1 [expr {1.0 / $density}]
            set x2 [expr {pow($frequency, -$alpha) / $density}]
            set a11 [expr {$a11 + $x1 * $x1}]
            set a12 [expr {$a12 + $x1 * $x2}]
            set a22 [expr {$a22 + $x2 * $x2}]
            set b1 [expr {$b1 + $x1}]
            set b2 [expr {$b2 + $x2}]
        }
        set determinant [expr {$a11 * $a22 - $a12 * $a12}]
        if {$determinant <= 0} { continue }
        set white [expr {($b1 * $a22 - $b2 * $a12) / $determinant}]
        set flicker [expr {($a11 * $b2 - $a12 * $b1) / $determinant}]
        if {$white <= 0 || $flicker <= 0} { continue }
        set residual 0.0
        foreach {frequency density} $chosen {
            set residual [expr {$residual + pow(($white + $flicker * pow($frequency, -$alpha)) / $density - 1.0, 2)}]
        }
        if {$best eq "" || $residual < [dict get $best residual]} {
            set best [dict create white $white flicker $flicker alpha $alpha residual $residual]
        }
    }
    if {$best eq ""} {
        error "no white plus flicker density fits the points from $low to $high Hz"
    }
    set worst 0.0
    foreach {frequency density} $chosen {
        set miss [expr {abs([fit_density $best $frequency] / $density - 1.0)}]
        if {$miss > $worst} { set worst $miss }
    }
    dict unset best residual
    dict set best worst_pct [expr {100.0 * $worst}]
    return $best
}

proc noise::fit_density {fit frequency} {
    return [expr {[dict get $fit white] + [dict get $fit flicker] * pow($frequency, -[dict get $fit alpha])}]
}

# Frequency where flicker and white noise are equal
proc noise::corner {fit} {
    set white [dict get $fit white]
    set flicker [dict get $fit flicker]
    if {$white <= 0 || $flicker <= 0} {
        error "a corner needs positive white and flicker levels"
    }
    return [expr {pow($flicker / $white, 1.0 / [dict get $fit alpha])}]
}

# ----------------------------------------------------------------------------
# Seeded Gaussian numbers
# ----------------------------------------------------------------------------
# Lehmer generator with multiplier 48271 modulo 2^31 - 1 (MINSTD) and the
# Box-Muller transform. The seed is scrambled and the first draws dropped,
# because small seeds start with small states.

proc noise::seed {seed} {
    variable state
    variable modulus
    if {![string is integer -strict $seed] || $seed < 0} {
        error "seed must be a non-negative integer: '$seed'"
    }
    set state [expr {(($seed % $modulus) * 16807 + 1013904223) % $modulus}]
    if {$state == 0} { set state 1 }
    for {set k 0} {$k < 16} {incr k} {
        set state [expr {($state * 48271) % $modulus}]
    }
}

proc noise::gaussians {count} {
    variable state
    variable modulus
    variable pi
    set x $state
    set values [list]
    set two_pi [expr {2.0 * $pi}]
    for {set k 0} {$k < $count} {incr k 2} {
        set x [expr {($x * 48271) % $modulus}]
        set u1 [expr {double($x) / $modulus}]
        set x [expr {($x * 48271) % $modulus}]
        set angle [expr {$two_pi * $x / $modulus}]
        set radius [expr {sqrt(-2.0 * log($u1))}]
        lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    set state $x
    return [lrange $values 0 [expr {$count - 1}]]
}

# ----------------------------------------------------------------------------
# Noise sequence
# ----------------------------------------------------------------------------
# One sample a cycle, white plus flicker. The flicker part is a sum of
# first-order low-pass sources with corners three a decade from low to top.
# With a variance c fc^(1 - alpha) for the source of corner fc, the sum has
# the density c m / (ln 10 sin(pi alpha / 2)) f^-alpha between the corners
# (m corners a decade), and falls short of it by about 2 f / (pi top) below
# top. The lowest source also takes 0.8 of the tail that the corners below
# low would give, which keeps the sum within 3.5 % of the fit from 1.5 Hz to
# top / 30 (0.88 of it at low) and lets it flatten below low.
# A source is updated at no less than 64 times its corner and held in
# between, in steps of powers of two, so that the slow sources cost little.

proc noise::plan {fit cycle low top {per_decade 3}} {
    variable pi
    foreach key {white flicker alpha} {
        if {![dict exists $fit $key]} { error "the density lacks its $key level" }
        number $key [dict get $fit $key]
    }
    number low $low
    number top $top
    number cycle $cycle
    if {$low <= 0 || $top <= $low} {
        error "flicker sources need 0 < low < top: $low, $top"
    }
    if {$top > 0.05 / $cycle} {
        error "flicker top $top Hz is too close to the bit rate"
    }
    set alpha [dict get $fit alpha]
    if {$alpha <= 0 || $alpha >= 2} {
        error "flicker exponent $alpha is outside 0 to 2"
    }
    set scale [expr {[dict get $fit flicker] * sin($pi * $alpha / 2.0) * log(10.0) / $per_decade}]
    set weight [expr {$scale * $per_decade / log(10.0)}]
    set count [expr {int(floor(log10($top / $low) * $per_decade + 1e-9)) + 1}]
    set sources [list]
    for {set k 0} {$k < $count} {incr k} {
        set corner [expr {$low * pow(10.0, double($k) / $per_decade)}]
        set variance [expr {$scale * pow($corner, 1.0 - $alpha)}]
        if {$k == 0} {
            set variance [expr {$variance + 0.8 * $weight * pow($low, 1.0 - $alpha) / (2.0 - $alpha)}]
        }
        set step 1
        while {2 * $step * $cycle * $corner <= 1.0 / 64.0} { set step [expr {2 * $step}] }
        lappend sources [dict create corner $corner variance $variance step $step]
    }
    return [dict create white [dict get $fit white] sources $sources]
}

# Density that the sequence is made to have, for f well below the bit rate
proc noise::sequence_density {plan frequency} {
    variable pi
    set total [dict get $plan white]
    foreach source [dict get $plan sources] {
        set corner [dict get $source corner]
        set total [expr {$total + 2.0 * [dict get $source variance] / ($pi * $corner)
            / (1.0 + pow($frequency / $corner, 2))}]
    }
    return $total
}

proc noise::generate {fit count cycle seed low top} {
    variable pi
    if {![string is integer -strict $count] || $count < 1} {
        error "sample count must be a positive integer: '$count'"
    }
    set plan [plan $fit $cycle $low $top]
    set sources [dict get $plan sources]
    seed $seed

    # coarsest level first, each level held twice as it steps down
    set largest [tcl::mathfunc::max {*}[lmap source $sources {dict get $source step}]]
    set sum [lrepeat [expr {($count + $largest - 1) / $largest}] 0.0]
    for {set step $largest} {$step >= 1} {set step [expr {$step / 2}]} {
        foreach source $sources {
            if {[dict get $source step] != $step} { continue }
            set variance [dict get $source variance]
            set a [expr {exp(-2.0 * $pi * [dict get $source corner] * $step * $cycle)}]
            set b [expr {sqrt($variance * (1.0 - $a * $a))}]
            set x [expr {sqrt($variance) * [lindex [gaussians 1] 0]}]
            set sum [lmap value $sum g [gaussians [llength $sum]] {
                set x [expr {$a * $x + $b * $g}]
                expr {$value + $x}
            }]
        }
        if {$step > 1} {
            set held [list]
            foreach value $sum { lappend held $value $value }
            set sum $held
        }
    }

    set sigma [expr {sqrt([dict get $plan white] / (2.0 * $cycle))}]
    return [lmap value [lrange $sum 0 [expr {$count - 1}]] g [gaussians $count] {
        expr {$value + $sigma * $g}
    }]
}

proc noise::write_sequence {path samples} {
    set handle [open $path w]
    fconfigure $handle -buffersize 1048576
    foreach value $samples {
        puts $handle [format %.6e $value]
    }
    close $handle
}

# ----------------------------------------------------------------------------
# Density of a record
# ----------------------------------------------------------------------------
# Averaged periodogram with a Hann window on segments that do not overlap,
# one Goertzel bin a frequency; one-sided, in units^2/Hz.

proc noise::welch {samples rate segment frequencies} {
    variable pi
    if {![string is integer -strict $segment] || $segment < 16} {
        error "segment length must be an integer of at least 16: '$segment'"
    }
    set count [expr {[llength $samples] / $segment}]
    if {$count < 1} {
        error "a record of [llength $samples] samples holds no segment of $segment"
    }
    set window [list]
    set power 0.0
    for {set n 0} {$n < $segment} {incr n} {
        set w [expr {0.5 - 0.5 * cos(2.0 * $pi * $n / $segment)}]
        lappend window $w
        set power [expr {$power + $w * $w}]
    }
    set coefficients [lmap frequency $frequencies {expr {2.0 * cos(2.0 * $pi * $frequency / $rate)}}]
    set totals [lrepeat [llength $frequencies] 0.0]
    for {set k 0} {$k < $count} {incr k} {
        set first [expr {$k * $segment}]
        set windowed [lmap x [lrange $samples $first [expr {$first + $segment - 1}]] w $window {
            expr {$x * $w}
        }]
        set index 0
        foreach coefficient $coefficients frequency $frequencies {
            set s1 0.0
            set s2 0.0
            foreach x $windowed {
                set s0 [expr {$x + $coefficient * $s1 - $s2}]
                set s2 $s1
                set s1 $s0
            }
            set magnitude [expr {$s1 * $s1 + $s2 * $s2 - $coefficient * $s1 * $s2}]
            lset totals $index [expr {[lindex $totals $index] + $magnitude}]
            incr index
        }
    }
    return [lmap total $totals {expr {2.0 * $total / ($count * $rate * $power)}}]
}

# ----------------------------------------------------------------------------
# Statistics and conversion
# ----------------------------------------------------------------------------

proc noise::deviation {values} {
    if {[llength $values] < 2} {
        error "a deviation needs at least two values"
    }
    set sum 0.0
    foreach value $values {
        number value $value
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ([llength $values] - 1))}]
}

# Temperature per volt at the first integrator's input. A voltage e there
# moves the density by -Gd e / (I1 + ... + I4); x = units - taps mu, and
# slope is dT/d(ln x) of the characteristic.
proc noise::kelvin_per_volt {slope x taps gd current_sum} {
    foreach name {slope x taps gd current_sum} {
        number $name [set $name]
    }
    if {$x <= 0 || $gd <= 0 || $current_sum <= 0} {
        error "x, Gd and the DAC current must be positive"
    }
    return [expr {abs($slope * $taps / $x * $gd / $current_sum)}]
}

# ----------------------------------------------------------------------------
# CPU time from /proc/PID/stat
# ----------------------------------------------------------------------------
# User and system time of the process and of the children it has waited for,
# in clock ticks after the command name.

proc noise::stat_cpu_seconds {text ticks} {
    set close [string last ")" $text]
    if {$close < 0} {
        error "unreadable process status '$text'"
    }
    set fields [regexp -all -inline {\S+} [string range $text [expr {$close + 1}] end]]
    if {[llength $fields] < 15} {
        error "process status holds [llength $fields] fields after its name"
    }
    set total 0
    foreach field [lrange $fields 11 14] {
        if {![string is integer -strict $field] || $field < 0} {
            error "unreadable process time '$field'"
        }
        incr total $field
    }
    return [expr {double($total) / $ticks}]
}
