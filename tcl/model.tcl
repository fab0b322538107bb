# ============================================================================
# model.tcl    real-number model runs, characteristic and trim
# ============================================================================

package require Tcl 8.6
package require math::linearalgebra

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable image [file join $root build model model.vvp]
    variable characteristic_file [file join $root model characteristic.txt]
    variable units 5
    variable taps 4
    variable runs 0
}

source [file join $model::root tcl loop_model.tcl]

proc model::number {name value} {
    if {![string is double -strict $value]} {
        error "$name is not a number: '$value'"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Parameters of one run
# ----------------------------------------------------------------------------
# Block figures at one temperature become the model's parameters. Gd grows
# with every tap that is on, so it is taken at the mean tap count 4 mu.

proc model::parameters {point vdd} {
    foreach key {i0 i1 i2 i3 i4 gd0 gd4 c1 vos gain} {
        if {![dict exists $point $key]} {
            error "block figures lack $key"
        }
        number $key [dict get $point $key]
    }
    set total 0.0
    foreach k {1 2 3 4} { set total [expr {$total + [dict get $point i$k]}] }
    if {$total <= 0} {
        error "the DAC takes no current"
    }
    set mu [expr {[dict get $point i0] / $total}]
    set gd [expr {[dict get $point gd0] + $mu * ([dict get $point gd4] - [dict get $point gd0])}]
    set result [dict create vdd [number vdd $vdd] gd $gd]
    foreach key {c1 i0 i1 i2 i3 i4 vos gain} {
        dict set result $key [dict get $point $key]
    }
    return $result
}

# The sum's capacitor ratios at the loop model's design point
proc model::loop_ratios {} {
    set design [loop::design]
    set coefficients [dict get $design coefficients]
    set b [dict get $coefficients B]
    set ratios [dict create ratio_integrator [expr {[dict get $coefficients A] / $b}]]
    set k 1
    foreach g [dict get $coefficients g] {
        dict set ratios ratio_compensation$k [expr {$g * [dict get $design alpha_per_vdd] / (2.0 * $b)}]
        incr k
    }
    return $ratios
}

proc model::write_parameters {path parameters} {
    set handle [open $path w]
    foreach key {vdd c1 i0 i1 i2 i3 i4 gd vos gain} {
        if {![dict exists $parameters $key]} {
            close $handle
            error "model parameter $key is missing"
        }
        puts $handle [format "%-20s %.12g" $key [number $key [dict get $parameters $key]]]
    }
    dict for {key value} [loop_ratios] {
        puts $handle [format "%-20s %.12g" $key $value]
    }
    close $handle
}

# ----------------------------------------------------------------------------
# One model run
# ----------------------------------------------------------------------------
# The product's logic clocks the model from the circuit's reset state, so the
# results are DOUT words as the decimator gives them, full scale LEN squared.

proc model::run {dir parameters length results {noise ""}} {
    file mkdir $dir
    set path [file join $dir model_[incr ::model::runs].parameters]
    write_parameters $path $parameters
    return [run_file $dir $path $length $results $noise]
}

proc model::run_file {dir parameter_path length results {noise ""}} {
    variable image
    if {![file exists $image]} {
        error "no $image: 'make model' builds it"
    }
    if {![string is integer -strict $length] || $length < 1 || $length > 4095} {
        error "decimator length must be 1 to 4095: '$length'"
    }
    if {![string is integer -strict $results] || $results < 1} {
        error "result count must be a positive integer: '$results'"
    }
    set out_path [file rootname $parameter_path].results
    file delete $out_path
    set command [list vvp -n $image +parameters=$parameter_path +len=$length \
        +results=$results +out=$out_path]
    if {$noise ne ""} {
        if {![file readable $noise]} {
            error "no noise file $noise"
        }
        lappend command +noise=$noise
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        error "model run failed: [lindex [split [string trim $output] \n] 0]"
    }
    foreach line [split $output \n] {
        if {[regexp {FATAL|ERROR|Error} $line]} {
            error "model run failed: $line"
        }
    }
    return [read_results $out_path $results]
}

proc model::read_results {path count} {
    if {![file readable $path]} {
        error "no model results in $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set words [list]
    foreach line $lines {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
                || ![string is integer -strict [lindex $line 1]]} {
            error "unreadable model result '$line' in $path"
        }
        lappend words [lindex $line 1]
    }
    if {[llength $words] != $count} {
        error "$path holds [llength $words] results, expected $count"
    }
    return $words
}

# ----------------------------------------------------------------------------
# Characteristic
# ----------------------------------------------------------------------------
# Temperature is read from ln x, x = n - N mu, as T = P(ln x); the
# coefficients are listed lowest order first.

proc model::log_ratio {mu} {
    variable units
    variable taps
    number mu $mu
    set x [expr {$units - $taps * $mu}]
    if {$x <= 0} {
        error "density $mu gives no ratio"
    }
    return [expr {log($x)}]
}

proc model::polynomial {coefficients value} {
    set result 0.0
    foreach c [lreverse $coefficients] {
        set result [expr {$result * $value + $c}]
    }
    return $result
}

proc model::derivative {coefficients value} {
    set result 0.0
    set order [expr {[llength $coefficients] - 1}]
    for {set k $order} {$k >= 1} {incr k -1} {
        set result [expr {$result * $value + $k * [lindex $coefficients $k]}]
    }
    return $result
}

proc model::temperature {coefficients mu} {
    return [polynomial $coefficients [log_ratio $mu]]
}

# Least-squares fit of T against ln x at one order
proc model::fit {logs temperatures order} {
    if {[llength $logs] != [llength $temperatures]} {
        error "[llength $logs] ratios against [llength $temperatures] temperatures"
    }
    if {![string is integer -strict $order] || $order < 1} {
        error "fit order must be a positive integer: '$order'"
    }
    if {[llength $logs] <= $order + 1} {
        error "[llength $logs] points cannot fix order $order"
    }
    set matrix [list]
    foreach value $logs temperature $temperatures {
        number "ln x" $value
        number temperature $temperature
        set row [list]
        for {set k 0} {$k <= $order} {incr k} { lappend row [expr {pow($value, $k)}] }
        lappend matrix $row
    }
    set transposed [math::linearalgebra::transpose $matrix]
    set normal [math::linearalgebra::matmul $transposed $matrix]
    set right [math::linearalgebra::matmul $transposed $temperatures]
    return [math::linearalgebra::solveGauss $normal $right]
}

proc model::largest_error {coefficients logs temperatures {offset 0.0}} {
    set worst 0.0
    foreach value $logs temperature $temperatures {
        set error [expr {abs([polynomial $coefficients [expr {$value + $offset}]] - $temperature)}]
        if {$error > $worst} { set worst $error }
    }
    return $worst
}

# Lowest order whose largest fit error stays under the limit, or else the
# highest order tried, with met set to 0
proc model::fit_best {logs temperatures limit {highest 6}} {
    set best {}
    for {set order 1} {$order <= $highest} {incr order} {
        if {[llength $logs] <= $order + 1} { break }
        set coefficients [fit $logs $temperatures $order]
        set worst [largest_error $coefficients $logs $temperatures]
        set best [dict create order $order coefficients $coefficients fit_error $worst met 0]
        if {$worst < $limit} {
            dict set best met 1
            return $best
        }
    }
    if {$best eq ""} {
        error "[llength $logs] points fix no fit"
    }
    return $best
}

proc model::fit_lowest {logs temperatures limit {highest 6}} {
    set best [fit_best $logs $temperatures $limit $highest]
    if {![dict get $best met]} {
        error "no fit up to order $highest stays under $limit C"
    }
    return $best
}

# ----------------------------------------------------------------------------
# One-point trim
# ----------------------------------------------------------------------------
# The offset on ln x that makes the reading at the trim point exact, by
# Newton's method on the characteristic.

proc model::trim_offset {coefficients log_at_trim trim_temperature} {
    number "ln x" $log_at_trim
    number "trim temperature" $trim_temperature
    set offset 0.0
    for {set iteration 0} {$iteration < 50} {incr iteration} {
        set value [expr {$log_at_trim + $offset}]
        set miss [expr {[polynomial $coefficients $value] - $trim_temperature}]
        if {abs($miss) < 1e-9} {
            return $offset
        }
        set slope [derivative $coefficients $value]
        if {$slope == 0} {
            error "the characteristic is flat at ln x = $value"
        }
        set offset [expr {$offset - $miss / $slope}]
    }
    error "the trim offset did not converge"
}

# ----------------------------------------------------------------------------
# Committed characteristic
# ----------------------------------------------------------------------------

proc model::characteristic {{path ""}} {
    variable characteristic_file
    if {$path eq ""} { set path $characteristic_file }
    if {![file readable $path]} {
        error "no characteristic $path: 'make characteristic' writes it"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set order ""
    set coefficients [dict create]
    set range ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[regexp {^order\s+(\d+)$} $line -> order]} { continue }
        if {[regexp {^c(\d+)\s+(\S+)$} $line -> k value]} {
            if {[dict exists $coefficients $k]} {
                error "coefficient c$k given twice in $path"
            }
            dict set coefficients $k [number c$k $value]
            continue
        }
        if {[regexp {^range\s+(\S+)\s+(\S+)$} $line -> low high]} {
            set range [list [number "range" $low] [number "range" $high]]
            continue
        }
        error "unreadable line in $path: '$line'"
    }
    if {$order eq "" || $range eq ""} {
        error "$path lacks its order or range"
    }
    set result [list]
    for {set k 0} {$k <= $order} {incr k} {
        if {![dict exists $coefficients $k]} {
            error "$path lacks c$k"
        }
        lappend result [dict get $coefficients $k]
    }
    if {[dict size $coefficients] != $order + 1} {
        error "$path holds more coefficients than its order"
    }
    return [dict create coefficients $result range $range]
}

proc model::write_characteristic {path fit range source} {
    set handle [open $path w]
    puts $handle "# =========================================================================="
    puts $handle "# characteristic.txt    temperature against ln x at typical"
    puts $handle "# =========================================================================="
    puts $handle "# Generated by tcl/characteristic.tcl (make characteristic) from $source."
    puts $handle "# T = c0 + c1 ln x + c2 (ln x)^2 + ..., x = 5 - 4 mu, mu = DOUT / LEN^2 at LEN 2500."
    puts $handle [format "# Largest fit error %.4f C over the fitted temperatures." [dict get $fit fit_error]]
    puts $handle ""
    puts $handle "order [dict get $fit order]"
    set k 0
    foreach c [dict get $fit coefficients] {
        puts $handle [format "c%d %.12g" $k $c]
        incr k
    }
    puts $handle [format "range %.6f %.6f" {*}$range]
    close $handle
}

# Largest difference between two characteristics over a range of ln x
proc model::characteristic_gap {first second range {points 200}} {
    lassign $range low high
    set worst 0.0
    for {set k 0} {$k <= $points} {incr k} {
        set value [expr {$low + ($high - $low) * $k / double($points)}]
        set gap [expr {abs([polynomial $first $value] - [polynomial $second $value])}]
        if {$gap > $worst} { set worst $gap }
    }
    return $worst
}
