# ============================================================================
# test_model.tcl    tests of the model runs, fit and trim
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
source [file join $root tcl model.tcl]

set cases [file join $root tests cases]
set work [file join $root build tests model]
file mkdir $work

# ----------------------------------------------------------------------------
# Polynomial, fit and lowest order
# ----------------------------------------------------------------------------

set exact {10.0 200.0 30.0}
set logs {0.5 0.7 0.9 1.1 1.3 1.5 1.7}
set temperatures [lmap value $logs {model::polynomial $exact $value}]
check_near polynomial_value [model::polynomial $exact 2.0] 530.0 1e-9
check_near derivative_value [model::derivative $exact 2.0] 320.0 1e-9

set fit [model::fit $logs $temperatures 2]
check_near fit_c0 [lindex $fit 0] 10.0 1e-6
check_near fit_c1 [lindex $fit 1] 200.0 1e-6
check_near fit_c2 [lindex $fit 2] 30.0 1e-6

# order 1 misses a quadratic by far more than 0.05 C, so order 2 is chosen
set lowest [model::fit_lowest $logs $temperatures 0.05]
check_equal lowest_order [dict get $lowest order] 2
check lowest_error {[dict get $lowest fit_error] < 1e-6}
set best [model::fit_best $logs [lmap t $temperatures {expr {$t + 3.0 * ($t > 200)}}] 0.05 2]
check_equal best_unmet_order [dict get $best order] 2
check_equal best_unmet_flag [dict get $best met] 0
check best_unmet_error {[dict get $best fit_error] > 0.05}
check_equal best_met_flag [dict get [model::fit_best $logs $temperatures 0.05] met] 1
check_error fit_lowest_none {model::fit_lowest $logs [lmap t $temperatures {expr {$t + 3.0 * ($t > 200)}}] 0.05 2}
check_error fit_too_few {model::fit {0.5 0.7} {1 2} 2}
check_error fit_unequal {model::fit {0.5 0.7 0.9 1.0} {1 2 3} 1}
check_error fit_garbled {model::fit {0.5 0.7 x 1.0} {1 2 3 4} 1}

# ----------------------------------------------------------------------------
# Trim offset and errors
# ----------------------------------------------------------------------------
# T = 100 ln x reads 30 at ln x = 0.3, so a trim to 27 C moves ln x by -0.03.

check_near trim_linear [model::trim_offset {0 100} 0.3 27] -0.03 1e-9
check_near trim_positive [model::trim_offset {0 100} 0.2 27] 0.07 1e-9
check_near trim_cubic [model::polynomial $exact [expr {1.1 + [model::trim_offset $exact 1.1 27]}]] 27.0 1e-7
check_error trim_flat {model::trim_offset {27.5 0} 0.3 27}

# the worst is picked whatever its place, in both orders
set worst_last  [model::largest_error {0 100} {0.1 0.2 0.3} {10.5 20 29}]
set worst_first [model::largest_error {0 100} {0.1 0.2 0.3} {9 20 30.5}]
check_near worst_last $worst_last 1.0 1e-9
check_near worst_first $worst_first 1.0 1e-9
check_near worst_offset [model::largest_error {0 100} {0.1 0.2} {12 21} 0.01] 1.0 1e-9

check_near log_ratio_mid [model::log_ratio 0.5] [expr {log(3.0)}] 1e-12
check_error log_ratio_beyond {model::log_ratio 1.3}
check_error log_ratio_garbled {model::log_ratio abc}

# ----------------------------------------------------------------------------
# Committed characteristic and its gap
# ----------------------------------------------------------------------------

set cubic [model::characteristic [file join $cases characteristic_cubic.txt]]
check_equal cubic_coefficients [dict get $cubic coefficients] {-300 250 -20 4}
check_equal cubic_range [dict get $cubic range] {0.5 1.7}
check_error characteristic_missing {model::characteristic [file join $cases characteristic_missing.txt]}
check_error characteristic_garbled {model::characteristic [file join $cases characteristic_garbled.txt]}
check_error characteristic_absent {model::characteristic [file join $cases no_such_file.txt]}

# a constant 0.02 C apart, and a slope that opens to 0.12 C at the top end
check_near gap_constant [model::characteristic_gap {1 100} {1.02 100} {0.5 1.7}] 0.02 1e-9
check_near gap_slope [model::characteristic_gap {0 100} {0 100.1} {0.5 1.2}] 0.12 1e-9

set written [file join $work characteristic.txt]
model::write_characteristic $written [dict create order 3 coefficients {-300 250 -20 4} fit_error 0.01] {0.5 1.7} "a test"
check_equal characteristic_round_trip [dict get [model::characteristic $written] coefficients] {-300 250 -20 4}

# ----------------------------------------------------------------------------
# Parameters from block figures
# ----------------------------------------------------------------------------
# Gd is taken at the mean tap count: 20 uS with no tap and 30 uS with four,
# at mu = 0.5, give 25 uS.

set point {temp 27 i0 4e-6 i1 2e-6 i2 2e-6 i3 2e-6 i4 2e-6 gd0 20e-6 gd4 30e-6
           mu_dc 0.5 vt 0.77 c1 54e-12 vos 1e-3 gain 1700}
set parameters [model::parameters $point 1.2]
check_near gd_mean_taps [dict get $parameters gd] 25e-6 1e-12
check_error parameters_missing {model::parameters [dict remove $point gain] 1.2}
check_error parameters_garbled {model::parameters [dict replace $point i2 two] 1.2}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
# With equal taps and no offset the density is I0 over the tap sum. An
# offset of +1 mV lowers it by Gd Vos / sum Ik, 3.375e-3 here.

set quiet [dict create vdd 1.2 c1 54e-12 i0 2.4e-6 i1 2e-6 i2 2e-6 i3 2e-6 i4 2e-6 \
    gd 27e-6 vos 0 gain 1700]
set dout [lindex [model::run $work $quiet 2500 1] 0]
check_near density_known [expr {$dout / 6250000.0}] 0.3 5e-5
set shifted [lindex [model::run $work [dict replace $quiet vos 1e-3] 2500 1] 0]
check_near offset_shift [expr {($shifted - $dout) / 6250000.0}] -3.375e-3 5e-5

set high [lindex [model::run $work [dict replace $quiet i0 6.4e-6] 128 1] 0]
check_near density_high [expr {$high / 16384.0}] 0.8 2e-3

check_error run_missing_parameter {model::run $work [dict remove $quiet gd] 128 1}
check_error run_length {model::run $work $quiet 5000 1}
check_error run_twice {model::run_file $work [file join $cases model_parameters_twice.txt] 128 1}
check_error run_garbled {model::run_file $work [file join $cases model_parameters_garbled.txt] 128 1}
check_error run_noise_absent {model::run $work $quiet 128 1 [file join $cases no_such_noise.txt]}

# A noise file shorter than the run must stop it
set short [file join $work short_noise.txt]
set handle [open $short w]
for {set k 0} {$k < 100} {incr k} { puts $handle 0.0 }
close $handle
check_error run_noise_short {model::run $work $quiet 128 1 $short}

finish
