# ============================================================================
# test_resolution.tcl    tests of the resolution bench's noise groups
# ============================================================================

source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. tcl noise.tcl]
set cases [file join [file dirname [info script]] cases]

# ----------------------------------------------------------------------------
# Bridge core devices
# ----------------------------------------------------------------------------

# the bias cell's rhigh stays out, a continued line keeps its kind
set kinds [noise::core_devices [file join $cases noise_core.spice]]
check_equal "core kinds" [lsort -stride 2 $kinds] {xm1 sg13_lv_nmos xr1 rsil xr2 rhigh}
check_error "core without rhigh" {noise::core_devices [file join $cases noise_core_norhigh.spice]}
check_error "core missing netlist" {noise::core_devices [file join $cases noise_no_such.spice]}
check_error "core cell missing" {noise::core_devices [file join $cases noise_core.spice] nokit_core}

check_equal "group rsil" [noise::device_group $kinds n.xcore.xr1.nr1] rsil
check_equal "group rhigh" [noise::device_group $kinds n.xcore.xr2.nr1] rhigh
check_equal "group switch" [noise::device_group $kinds n.xcore.xm1.nsg13_lv_nmos] switches
check_equal "group core wire" [noise::device_group $kinds r.xcore.rfloat0] other
check_equal "group ota1" [noise::device_group $kinds n.xota1.xm1.nsg13_lv_pmos] ota1
check_equal "group ota1 resistor" [noise::device_group $kinds n.xota1.xrz1.nr1] ota1
check_equal "group bias" [noise::device_group $kinds n.xbias.xrd1.nr1] bias
check_equal "group C1" [noise::device_group $kinds r.xc1m.r1] c1
check_equal "group testbench" [noise::device_group $kinds rservo] other

# ----------------------------------------------------------------------------
# Linear solver
# ----------------------------------------------------------------------------

set sparse "Using SPARSE 1.3 as Direct Linear Solver\n"
expect "solver sparse" [expr {[catch {noise::check_solver "$sparse$sparse"}] == 0}]
check_error "solver KLU" {noise::check_solver "Using KLU as Direct Linear Solver\n"}
check_error "solver KLU after sparse" {noise::check_solver "${sparse}Using KLU as Direct Linear Solver\n"}
check_error "solver not named" {noise::check_solver "Circuit: noise\n"}

# ----------------------------------------------------------------------------
# In-band shares
# ----------------------------------------------------------------------------
# The divider's densities are flat from 1 to 100 Hz, the band of a bit each
# 5 ms: R1 gives 75 % and R2 25 % in any band.

set raw [noise::read_raw [file join $cases noise_divider_raw.txt]]
set groups [noise::group_densities $raw {string toupper}]
set band [noise::inband_shares $raw $groups 4 5e-3 1.0]
check_near "share R1" [dict get $band shares R1] 75.0 1e-6
check_near "share R2" [dict get $band shares R2] 25.0 1e-6
set input [lindex [noise::column $raw inoise_spectrum] 0]
set expected [noise::inband_power {1.0 100.0} [list $input $input] 4 5e-3 1.0]
check_near "share total" [dict get $band power] $expected [expr {1e-9 * $expected}]

# the other order of groups gives the same shares
set swapped [dict create R2 [dict get $groups R2] R1 [dict get $groups R1]]
check_near "share R1 swapped" [dict get [noise::inband_shares $raw $swapped 4 5e-3 1.0] shares R1] 75.0 1e-6

check_error "shares missing a group" {
    noise::inband_shares $raw [dict remove $groups R2] 4 5e-3 1.0
}
# the same divider without sqrnoise: each group whole, the density in V/sqrt(Hz)
set amplitude [noise::read_raw [file join $cases noise_amplitude_raw.txt]]
set whole [dict create ALL [noise::column $amplitude onoise_spectrum]]
check "shares of an amplitude density" {
    [catch {noise::inband_shares $amplitude $whole 4 5e-3 1.0} message] == 1
    && [string match "*power density*" $message]
}
check_error "shares beyond the points" {noise::inband_shares $raw $groups 4 2e-6 1.0}

finish
