# ============================================================================
# characteristic.tcl    fit the committed characteristic
# ============================================================================
# Reads the temperatures and ln x that the model bench wrote at typical and
# writes the lowest-order fit under 0.05 C. Run through make characteristic.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl model.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: characteristic.tcl POINTS OUTPUT"
    exit 2
}
lassign $argv points output

if {[catch {
    if {![file readable $points]} {
        error "no points file $points"
    }
    set handle [open $points r]
    set temperatures [list]
    set logs [list]
    foreach line [split [string trim [read $handle]] \n] {
        if {[llength $line] != 2} {
            error "unreadable line '$line' in $points"
        }
        lappend temperatures [model::number temperature [lindex $line 0]]
        lappend logs [model::number "ln x" [lindex $line 1]]
    }
    close $handle
    if {[llength $temperatures] < 12} {
        error "$points holds [llength $temperatures] temperatures, fewer than 12"
    }
    set fit [model::fit_lowest $logs $temperatures 0.05]
    set range [list [tcl::mathfunc::min {*}$logs] [tcl::mathfunc::max {*}$logs]]
    model::write_characteristic $output $fit $range "the model bench at typical"
    puts [format "order %d, largest fit error %.4f C" [dict get $fit order] [dict get $fit fit_error]]
} message]} {
    puts stderr "characteristic: [lindex [split $message \n] 0]"
    exit 1
}
