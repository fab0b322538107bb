# ============================================================================
# harness.tcl    minimal checks for the Tcl tests
# ============================================================================

set ::passed 0
set ::failed 0

proc report {ok name detail} {
    if {$ok} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name $detail"
    }
}

proc check {name condition} {
    set ok [uplevel 1 [list expr $condition]]
    report $ok $name "($condition)"
}

proc expect {name value} {
    report [expr {[string is boolean -strict $value] && $value}] $name "(got '$value')"
}

proc check_near {name value expected tolerance} {
    set ok [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
    report $ok $name "got $value, expected $expected within $tolerance"
}

proc check_equal {name value expected} {
    report [expr {$value eq $expected}] $name "got '$value', expected '$expected'"
}

proc check_error {name script} {
    set code [catch {uplevel 1 $script} message]
    report [expr {$code == 1}] $name "expected an error, got '$message'"
}

# Text of a file in tests/cases
set ::case_folder [file join [file dirname [file normalize [info script]]] cases]

proc read_case {name} {
    set channel [open [file join $::case_folder $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc finish {} {
    puts "[file tail [info script]]: $::passed passed, $::failed failed"
    exit [expr {$::failed > 0}]
}
