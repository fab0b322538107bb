# ============================================================================
# test_reduce_core.tcl    tests of the merged netlist of the extracted core
# ============================================================================

source [file join [file dirname [info script]] harness.tcl]
set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set work  [file join $root build tests]
file mkdir $work
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

proc reduce {source} {
    set target [file join $::work reduced.spice]
    file delete $target
    exec $::python [file join $::root layout reduce_core.py] $source $target
    set handle [open $target r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_case {name text} {
    set path [file join $::work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc field {line key} {
    if {![regexp "(?:^| )$key=(\\S+)" $line -> text]} {
        return ""
    }
    return $text
}

set text [reduce [file join $cases reduce_core_cell.spice]]
set mos       [regexp -all -inline -line {^XM\S* .*$} $text]
set resistors [regexp -all -inline -line {^XR\S* .*$} $text]
set ties      [regexp -all -inline -line {^Rfloat\S* .*$} $text]

# two fingers of 2 um, the second drawn source first, are one device of 4 um
check_equal "one device" [llength $mos] 1
set device [lindex $mos 0]
check_equal "fingers" [field $device ng] 2
check_equal "width" [field $device w] 4.0000u
check_near "drain area" [field $device ad] 0.76e-12 1e-16
check_near "source area" [field $device as] 1.36e-12 1e-16

# three folds of 10 um are one resistor of 30 um and two heads of 1.336 um;
# the dummy shorted at both ends is dropped
check_equal "one resistor" [llength $resistors] 1
check_equal "length" [field [lindex $resistors 0] l] 32.6720u
check {ends} {[lrange [lindex $resistors 0] 1 2] eq {A B}}

# the inner fold's 2 fF goes half to each end, and parallel capacitors add up
check {capacitor A-B} {[regexp -line {^C\d+ A B 4\.00000e-15$} $text]}
check {capacitor A-VSS} {[regexp -line {^C\d+ A VSS 1\.00000e-15$} $text]}
check {capacitor B-VSS} {[regexp -line {^C\d+ B VSS 1\.00000e-15$} $text]}
check {no inner net} {![regexp {\mf1\M} $text]}

# a net that only capacitors reach is tied through 1 Gohm
check_equal "one tie" [llength $ties] 1
check_equal "tie" [lrange [lindex $ties 0] 1 3] {fl 0 1e9}

# what the reducer cannot read fails
set cell [file join $cases reduce_core_cell.spice]
set handle [open $cell r]
set good [read $handle]
close $handle
check_error "missing file" {reduce [file join $cases no_such_cell.spice]}
check_error "unknown device" \
    {reduce [write_case unknown.spice [string map {"Cw9 fl" "X9 fl VSS cap_cmim w=1u l=1u\nCw9 fl"} $good]]}
check_error "garbled value" {reduce [write_case garbled.spice [string map {l=10u l=ten} $good]]}
check_error "no head length" {reduce [write_case width.spice [string map {w=0.5u w=0.7u} $good]]}

finish
