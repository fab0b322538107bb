# ============================================================================
# blocks.tcl    block simulations for the real-number model
# ============================================================================

package require Tcl 8.6

source [file join [file dirname [info script]] measure.tcl]

namespace eval blocks {
    variable figures  {i0 i1 i2 i3 i4 gd0 gd4 mu_dc vt c1 vos gain}
    variable positive {i1 i2 i3 i4 gd0 gd4 vt c1 gain}

    # trim search
    variable target_mu    0.525
    variable trim_temp    27
    variable codes        8

    # test signals (V, S, m, Hz)
    variable step         0.01
    variable hold_g       1e3
    variable servo_target 0.05
    variable servo_gm     1e-2
    variable servo_limit  5e-3
    variable c1_side      189.7e-6
    variable c1_frequency 10e3

    # Points of the sweep at each temperature, by the value of its source.
    # X and Y are held at the first eight and released at the last two.
    variable point {
        none         0
        all          1
        tap1         2
        tap2         3
        tap3         4
        tap4         5
        none_step    6
        all_step     7
        servo_zero   8
        servo_second 9
    }
}

# A B-source expression that is 1 at the named points of the sweep and 0 at
# every other one.
proc blocks::selected {names} {
    variable point
    set terms [lmap name $names {format "(abs(v(sel)-%d) < 0.25)" [dict get $point $name]}]
    return "([join $terms { + }])"
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# One netlist holds bias, bridge_core, ota1 and C1, so that one seed draws the
# mismatch of one part. X and Y are held at VT/2 by a large conductance
# behind each ammeter; the held points of the sweep give the bridge currents
# and the released points the servo's operating points of ota1.

proc blocks::netlist_text {header netlist vdd ibias} {
    variable point
    variable step
    variable servo_target
    variable servo_gm
    variable hold_g
    variable c1_side
    set vdd   [measure::number vdd $vdd]
    set ibias [measure::number ibias $ibias]
    set text "* block parameters of the modulator model
.include $header
.include $netlist

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
Vdd    vdd  0     $vdd
Ibias  0    ibias $ibias
Xbias  vdd 0 ibias ib1 vdd vcm1 vref2 bias
Xcore  vdd 0 x y ts0 ts1 ts2 s1 s2 s3 s4 j1 j2 j3 j4 vt bridge_core
Xota1  vdd 0 ib1 yin x v1p v1m vcm1 ota1
Xc1p   v1p x cap_cmim w=$c1_side l=$c1_side m=1
Xc1m   v1m y cap_cmim w=$c1_side l=$c1_side m=1

* ----------------------------------------------------------------------------
* Trim code and taps
* ----------------------------------------------------------------------------
* A TS gate is the inverse of its TRIM bit.
Vsel   sel  0 0
Vcode  code 0 0
"
    foreach bit {0 1 2} {
        set low  [expr {1 << $bit}]
        set high [expr {2 << $bit}]
        append text "Bts$bit ts$bit 0 v = $vdd*(1 - floor((v(code)+0.25)/$low)\
            + 2*floor((v(code)+0.25)/$high))\n"
    }
    foreach tap {1 2 3 4} {
        append text "Bs$tap   s$tap 0 v = $vdd*[selected [list all tap$tap all_step]]\n"
        append text "Bj$tap   j$tap 0 v = $vdd - v(s$tap)\n"
    }

    append text "
* ----------------------------------------------------------------------------
* Points of the sweep
* ----------------------------------------------------------------------------
Bheld   held   0 v = (v(sel) < [dict get $point servo_zero] - 0.5)
Bmoved  moved  0 v = [selected {none_step all_step}]
Bsecond second 0 v = [selected servo_second]

* ----------------------------------------------------------------------------
* X and Y held at VT/2, or released
* ----------------------------------------------------------------------------
* i(vx) - i(vy) is the current that raises V1 in the converter. The step
* raises e = V(Y) - V(X) by $step V.
Bhx     0  hx i = $hold_g*v(held)*(0.5*v(vt) - [expr {$step / 2.0}]*v(moved) - v(hx))
Vx      hx x  0
Bhy     0  hy i = $hold_g*v(held)*(0.5*v(vt) + [expr {$step / 2.0}]*v(moved) - v(hy))
Vy      hy y  0

* ----------------------------------------------------------------------------
* Servo of V1
* ----------------------------------------------------------------------------
* Current into X and out of Y while X and Y are released: V1 above its
* target raises X and lowers Y, which brings V1 down. It carries the bridge's
* own imbalance and so leaves V1 a fraction of a mV off its target; Vos and A
* are taken from the V1 that results.
Bv1     y  x  i = $servo_gm*(1 - v(held))*(v(v1p) - v(v1m) - $servo_target*v(second))

* While X and Y are held, a source in series with ota1's input holds V1 near
* zero, so that ota1 stays out of saturation from one point to the next and
* the sweep converges. It is 0 V at the servo's points.
Bin     yin y v = -v(held)*(v(v1p) - v(v1m))

* ----------------------------------------------------------------------------
* C1 alone
* ----------------------------------------------------------------------------
Xcm     cm 0 cap_cmim w=$c1_side l=$c1_side m=1
Vcm     cm 0 dc 0 ac 1
"
    return $text
}

# Trim search at 27 C over the nested sweep of taps (none, all four) and
# code: the point index is 2 code + taps. The nearest balance wins, the
# lower code on a tie.
proc blocks::trim_text {prefix} {
    variable target_mu
    variable trim_temp
    variable codes
    set last [expr {$codes - 1}]
    set text "option temp=$trim_temp
dc vsel 0 1 1 vcode 0 $last 1
let idiff = i(vx) - i(vy)
let trim_mu = vector($codes)
"
    for {set code 0} {$code < $codes} {incr code} {
        set none [expr {2 * $code}]
        set all  [expr {2 * $code + 1}]
        append text "let trim_mu\[$code\] = idiff\[$none\]/(idiff\[$none\] - idiff\[$all\])\n"
        append text "let ${prefix}_trim${code}_mu = trim_mu\[$code\]\n"
        append text "print ${prefix}_trim${code}_mu\n"
    }
    append text "let code = 0
let mu_27 = trim_mu\[0\]
let distance = abs(trim_mu\[0\] - $target_mu)
"
    for {set code 1} {$code < $codes} {incr code} {
        append text "if abs(trim_mu\[$code\] - $target_mu) < distance
  let code = $code
  let mu_27 = trim_mu\[$code\]
  let distance = abs(trim_mu\[$code\] - $target_mu)
end
"
    }
    append text "let ${prefix}_code = code
let ${prefix}_mu_27 = mu_27
print ${prefix}_code
print ${prefix}_mu_27
alter vcode dc = \$&code
"
    return $text
}

# Figures at one temperature: one sweep over the points, then C1 from a
# one-frequency .ac. Each figure is printed as 'PREFIX_NAME = value'.
proc blocks::temperature_text {prefix temperature} {
    variable point
    variable step
    variable servo_target
    variable c1_frequency
    variable servo_limit
    measure::number temperature $temperature
    dict with point {}
    set last [expr {[dict size $point] - 1}]
    set first  $servo_zero
    set second $servo_second
    set text "option temp=$temperature
dc vsel 0 $last 1
let idiff = i(vx) - i(vy)
let e = v(y) - v(x)
let v1 = v(v1p) - v(v1m)
let vt = v(vt)
let hold_error = abs(v(x)\[$none\] - 0.5*vt\[$none\]) + abs(v(y)\[$none\] - 0.5*vt\[$none\])
if hold_error > 1e-6
  echo \"error: X and Y stand 1 uV or more from VT/2 at $temperature C\"
end
if abs(e\[$none_step\] - $step) > 1e-6
  echo \"error: the step of e missed $step V at $temperature C\"
end
if abs(v1\[$first\]) > $servo_limit or abs(v1\[$second\] - $servo_target) > $servo_limit
  echo \"error: the servo left V1 more than $servo_limit V from its target at $temperature C\"
end
let ${prefix}_i0 = idiff\[$none\]
"
    foreach tap {1 2 3 4} {
        append text "let ${prefix}_i$tap = idiff\[$none\] - idiff\[[set tap$tap]\]\n"
    }
    append text "let ${prefix}_gd0 = (idiff\[$none\] - idiff\[$none_step\])/$step
let ${prefix}_gd4 = (idiff\[$all\] - idiff\[$all_step\])/$step
let ${prefix}_mu_dc = ${prefix}_i0/(${prefix}_i1 + ${prefix}_i2 + ${prefix}_i3 + ${prefix}_i4)
let ${prefix}_vt = vt\[$none\]
let ${prefix}_gain = (v1\[$second\] - v1\[$first\])/(e\[$second\] - e\[$first\])
let ${prefix}_vos = e\[$first\] - v1\[$first\]/${prefix}_gain
"
    foreach name {i0 i1 i2 i3 i4 gd0 gd4 mu_dc vt vos gain} {
        append text "print ${prefix}_$name\n"
    }
    append text "ac lin 1 $c1_frequency $c1_frequency
let ${prefix}_c1 = -imag(i(vcm))/(2*pi*$c1_frequency)
print ${prefix}_c1
"
    return $text
}

proc blocks::check_cases {cases} {
    if {[llength $cases] == 0} {
        error "no case to simulate"
    }
    set names [list]
    set moved 0
    foreach case $cases {
        if {[catch {dict size $case}] || ![dict exists $case name] || ![dict exists $case rsh_rhigh]} {
            error "a case must be a dict with name and rsh_rhigh: '$case'"
        }
        set name [dict get $case name]
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            error "case name '$name' is not a plain word"
        }
        if {$name in $names} {
            error "case '$name' is given twice"
        }
        lappend names $name
        set value [dict get $case rsh_rhigh]
        if {$value eq ""} {
            # alterparam outlasts reset, so the corner's own sheet resistance
            # is back only while no case has moved it.
            if {$moved} {
                error "case '$name' keeps the corner's rsh_rhigh but follows a case that moves it"
            }
        } else {
            measure::number "rsh_rhigh of $name" $value
            if {$value <= 0} {
                error "rsh_rhigh of $name must be positive: $value"
            }
            set moved 1
        }
    }
}

proc blocks::check_temperatures {temperatures} {
    if {[llength $temperatures] == 0} {
        error "no temperature to simulate"
    }
    foreach temperature $temperatures {
        measure::number temperature $temperature
    }
}

proc blocks::deck {header netlist vdd ibias temperatures cases} {
    check_cases $cases
    check_temperatures $temperatures
    set text [netlist_text $header $netlist $vdd $ibias]
    append text "
.control
set num_threads=1
set numdgt=10
"
    set index 0
    foreach case $cases {
        set value [dict get $case rsh_rhigh]
        append text "\n* case $index, [dict get $case name]\n"
        if {$value ne ""} {
            append text "alterparam rsh_rhigh = $value\nreset\n"
        }
        append text [trim_text c$index]
        set point 0
        foreach temperature $temperatures {
            append text [temperature_text c${index}_t$point $temperature]
            incr point
        }
        incr index
    }
    append text ".endc\n.end\n"
    return $text
}

# ----------------------------------------------------------------------------
# Parse
# ----------------------------------------------------------------------------
# The figures are printed as 'name = value' lines. Every figure of every case
# and temperature must appear exactly once.

proc blocks::value {values name} {
    if {![dict exists $values $name]} {
        error "no '$name' in the ngspice output"
    }
    return [measure::number $name [dict get $values $name]]
}

proc blocks::parse {output cases temperatures} {
    variable figures
    variable positive
    variable codes
    check_cases $cases
    check_temperatures $temperatures
    set values [dict create]
    foreach line [split $output "\n"] {
        if {![regexp {^\s*(c[0-9]+_[A-Za-z0-9_]+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {[dict exists $values $name]} {
            error "'$name' is printed twice"
        }
        dict set values $name $value
    }

    set result [dict create]
    set index 0
    foreach case $cases {
        set code [value $values c${index}_code]
        if {$code != int($code) || $code < 0 || $code >= $codes} {
            error "trim code of case $index is not 0 to [expr {$codes - 1}]: $code"
        }
        set mu_27 [value $values c${index}_mu_27]
        set rows [list]
        set point 0
        foreach temperature $temperatures {
            set figure [dict create temp $temperature]
            foreach name $figures {
                set value [value $values c${index}_t${point}_$name]
                if {$name in $positive && $value <= 0} {
                    error "$name of case [dict get $case name] at $temperature C is not positive: $value"
                }
                dict set figure $name $value
            }
            lappend rows $figure
            incr point
        }
        set extra [dict keys $values c${index}_t${point}_*]
        if {[llength $extra] > 0} {
            error "case $index has more points than the [llength $temperatures] temperatures given"
        }
        dict set result [dict get $case name] [dict create code [expr {int($code)}] \
            mu_27 $mu_27 points $rows]
        incr index
    }
    if {[llength [dict keys $values c${index}_*]] > 0} {
        error "the output holds more cases than the [llength $cases] given"
    }
    return $result
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

proc blocks::run_failures {output} {
    foreach pattern {{too small} {aborted} {Error} {ERROR} {error:} {failed!} {Unable to open}
            {No such file} {no such vector}} {
        foreach line [regexp -all -inline -line "^.*$pattern.*\$" $output] {
            error "ngspice stopped or failed: $line"
        }
    }
}

# stdout and stderr go to separate files: ngspice writes its notes to stderr
# unbuffered, and in one file they land inside the printed figures.
proc blocks::simulate {dir header netlist vdd ibias temperatures cases} {
    file mkdir $dir
    set deck   [file join $dir blocks.sp]
    set log    [file join $dir blocks.log]
    set errors [file join $dir blocks.err]
    set times  [file join $dir blocks.times]
    set handle [open $deck w]
    puts -nonewline $handle [deck $header $netlist $vdd $ibias $temperatures $cases]
    close $handle
    set script {ngspice -b "$1" > "$2" 2> "$3"; status=$?; times > "$4"; exit $status}
    set failed [catch {exec bash -c $script ngspice $deck $log $errors $times} message]
    foreach path [list $log $errors $times] {
        if {![file readable $path]} {
            error "no [file tail $path] from ngspice on $deck: $message"
        }
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle
    set handle [open $errors r]
    set notes [read $handle]
    close $handle
    run_failures $output
    run_failures $notes
    if {$failed} {
        error "ngspice failed on $deck (see $log): $message"
    }
    set handle [open $times r]
    set cpu [measure::child_cpu_seconds [read $handle]]
    close $handle
    return [list [parse $output $cases $temperatures] $cpu]
}
