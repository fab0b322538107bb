# ============================================================================
# model.tcl    block figures over temperature, model, trim error
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl blocks.tcl]
source [file join $root tcl model.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set temperatures {-40 -25 -10 0 10 27 40 55 70 85 100 115 125}
set trim_temperature 27
set length           2500
set fit_limit        0.05

# rhigh sheet resistance of each resistor corner of the kit (ohm/sq)
set rhigh_sheet {typ 1360 wcs 1700 bcs 1020}

# Trim-method cases at typical. Codes 0 and 7 are reached by moving Ru/Rp
# down 16 % and up 12 % through the rhigh sheet resistance, so that the
# search picks them and only the trim switches in the path differ (rows of
# the configuration hold the codes picked); the ratio cases move Rp/Ru by
# +2 % and -2 %.
set method_cases {
    code0      0.84
    code7      1.12
    ratio_up   0.980392
    ratio_down 1.02
}

if {[catch {
set dir     [measure::setting DIR]
set header  [measure::setting HEADER]
set netlist [measure::setting NETLIST]
set corner  [measure::setting CORNER]
set vdd     [measure::number vdd [measure::setting VDD]]
set ibias   [measure::number ibias [measure::setting IBIAS]]
set res     [measure::setting RES]

# A mismatch sample takes the kit's mismatch libraries; the method cases and
# the fit run on the nominal typical part only.
set handle [open $header r]
set sample [regexp {_mismatch} [read $handle]]
close $handle
set nominal_typical [expr {$corner eq "typ" && !$sample}]

if {![dict exists $rhigh_sheet $res]} {
    error "no rhigh sheet resistance for resistor corner '$res'"
}
set cases [list [dict create name nominal rsh_rhigh ""]]
if {$nominal_typical} {
    foreach {name factor} $method_cases {
        lappend cases [dict create name $name \
            rsh_rhigh [expr {[dict get $rhigh_sheet $res] * $factor}]]
    }
}

# ----------------------------------------------------------------------------
# Block figures, one ngspice run
# ----------------------------------------------------------------------------

lassign [blocks::simulate $dir $header $netlist $vdd $ibias $temperatures $cases] blocks block_cpu

# ----------------------------------------------------------------------------
# Model at every temperature
# ----------------------------------------------------------------------------

proc converted_logs {case_figures} {
    set logs [list]
    foreach point [dict get $case_figures points] {
        set parameters [model::parameters $point $::vdd]
        set dout [lindex [model::run [file join $::dir model] $parameters $::length 1] 0]
        lappend logs [model::log_ratio [measure::density $dout $::length]]
    }
    return $logs
}

set start [clock milliseconds]
set logs [dict create]
foreach case $cases {
    set name [dict get $case name]
    dict set logs $name [converted_logs [dict get $blocks $name]]
}

# ----------------------------------------------------------------------------
# Characteristic at typical
# ----------------------------------------------------------------------------
# The points go to the run folder for the generator of the committed
# characteristic, and the largest gap between the committed characteristic
# and this run's own fit over the range is a figure that a row holds.

set nominal_logs [dict get $logs nominal]
if {$nominal_typical} {
    set handle [open [file join $dir points.txt] w]
    foreach temperature $temperatures value $nominal_logs {
        puts $handle [format "%g %.12g" $temperature $value]
    }
    close $handle
    set own [model::fit_best $nominal_logs $temperatures $fit_limit]
}
set committed [model::characteristic]
set coefficients [dict get $committed coefficients]
if {$nominal_typical} {
    set range [list [tcl::mathfunc::min {*}$nominal_logs] [tcl::mathfunc::max {*}$nominal_logs]]
    set gap [model::characteristic_gap $coefficients [dict get $own coefficients] $range]
}

# ----------------------------------------------------------------------------
# One-point trim on ln x
# ----------------------------------------------------------------------------

proc trim_errors {logs} {
    set index [lsearch -exact $::temperatures $::trim_temperature]
    set offset [model::trim_offset $::coefficients [lindex $logs $index] $::trim_temperature]
    return [list [model::largest_error $::coefficients $logs $::temperatures $offset] \
        [model::largest_error $::coefficients $logs $::temperatures] $offset]
}

lassign [trim_errors $nominal_logs] trim_error spread offset

# Signed errors after and before the trim, for the datasheet's curves
set handle [open [file join $dir errors.txt] w]
foreach temperature $temperatures value $nominal_logs {
    puts $handle [format "%g %.6f %.6f" $temperature \
        [expr {[model::polynomial $coefficients [expr {$value + $offset}]] - $temperature}] \
        [expr {[model::polynomial $coefficients $value] - $temperature}]]
}
close $handle
set model_seconds [expr {([clock milliseconds] - $start) / 1000.0}]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set nominal [dict get $blocks nominal]
set point [lindex [dict get $nominal points] [lsearch -exact $temperatures $trim_temperature]]
set parameters [model::parameters $point $vdd]
puts [format "trim_code = %d" [dict get $nominal code]]
puts [format "mu_27 = %.5f" [dict get $nominal mu_27]]
puts [format "i0_ua = %.5f" [expr {1e6 * [dict get $parameters i0]}]]
foreach k {1 2 3 4} {
    puts [format "i${k}_ua = %.5f" [expr {1e6 * [dict get $parameters i$k]}]]
}
puts [format "gd_us = %.3f" [expr {1e6 * [dict get $parameters gd]}]]
puts [format "vos_mv = %.4f" [expr {1e3 * [dict get $parameters vos]}]]
puts [format "gain_db = %.2f" [expr {20.0 * log10([dict get $parameters gain])}]]
puts [format "c1_pf = %.3f" [expr {1e12 * [dict get $parameters c1]}]]
puts [format "trim_offset = %.6f" $offset]
puts [format "trim_error_c = %.4f" $trim_error]
puts [format "untrimmed_spread_c = %.4f" $spread]
if {$nominal_typical} {
    puts [format "fit_order = %d" [dict get $own order]]
    puts [format "fit_error_c = %.4f" [dict get $own fit_error]]
    puts [format "characteristic_gap_c = %.4f" $gap]
    foreach {name factor} $method_cases {
        set figures [dict get $blocks $name]
        lassign [trim_errors [dict get $logs $name]] case_error
        puts [format "${name}_code = %d" [dict get $figures code]]
        puts [format "${name}_error_c = %.4f" $case_error]
    }
}
puts [format "block_cpu_s = %.1f" $block_cpu]
puts [format "model_wall_s = %.1f" $model_seconds]
} message]} {
    puts stderr "model: [lindex [split $message \n] 0]"
    exit 1
}
