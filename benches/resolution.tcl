# ============================================================================
# resolution.tcl    front-end noise carried into the model
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl blocks.tcl]
source [file join $root tcl model.tcl]
source [file join $root tcl noise.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set temperature   27
set length        2500
set results       200
set settle_cycles 32
set cycle         2e-6
set band_low      1.0
set fit_high      10e3
set fit_limit_pct 5.0
set seed          2718
set c1_side       189.7e-6

# The servo copies V1 through a gain of 1000 into a 1 F pole behind 1 GOhm
# and feeds it back as a current into X and out of Y. Its loop gain of about
# 3e5 at DC crosses unity near 5e-5 Hz, so it holds the operating point and
# is gone from 0.1 Hz up.
set servo_gain    1000
set servo_gm      1e-6

# ----------------------------------------------------------------------------
# .noise deck
# ----------------------------------------------------------------------------
# Bias, bridge core, ota1 and C1 as in the modulator, with the trim code and
# taps held. Vnoise sits in series with ota1's positive input, where Vos
# does, so the input-referred density is v_n + i_n / (Gd + jwC1). KLU is
# kept off because it breaks .noise. IB2 feeds ota2, which is left out, so
# it is tied to VDD.

proc noise_deck {code taps} {
    set vdd $::vdd
    set text "* front-end noise at the mean balance
.include $::header
.include $::netlist
.option sparse

Vdd     vdd  0     $vdd
Ibias   0    ibias $::ibias
Xbias   vdd 0 ibias ib1 vdd vcm1 vref2 bias
Xcore   vdd 0 x y ts0 ts1 ts2 s1 s2 s3 s4 j1 j2 j3 j4 vt bridge_core
Vnoise  inp  y     dc 0 ac 1
Xota1   vdd 0 ib1 inp x v1p v1m vcm1 ota1
Xc1p    v1p x cap_cmim w=$::c1_side l=$::c1_side m=1
Xc1m    v1m y cap_cmim w=$::c1_side l=$::c1_side m=1

* wire loads of the modulator
Cwx     x    0 20f
Cwy     y    0 20f
Cw1p    v1p  0 40f
Cw1m    v1m  0 40f

* trim code, TS the inverse of TRIM
"
    foreach bit {0 1 2} {
        set level [expr {(($code >> $bit) & 1) ? 0 : $vdd}]
        append text "Vts$bit ts$bit 0 $level\n"
    }
    append text "\n* taps\n"
    foreach tap {1 2 3 4} {
        set on [expr {$tap in $taps}]
        append text "Vs$tap s$tap 0 [expr {$on ? $vdd : 0}]\nVj$tap j$tap 0 [expr {$on ? 0 : $vdd}]\n"
    }
    append text "
* servo of V1
Eservo  sv   0    v1m v1p $::servo_gain
Rservo  sv   svf  1e9
Cservo  svf  0    1
Gservo  x    y    svf 0 $::servo_gm

.control
set num_threads=1
set sqrnoise
option temp=$::temperature
op
let v1_mv = 1e3*(v(v1p) - v(v1m))
let ocm_mv = 1e3*((v(v1p) + v(v1m))/2 - v(vcm1))
let servo_na = 1e9*$::servo_gm*v(svf)
echo \"op_v1_mv = \$&v1_mv\"
echo \"op_ocm_mv = \$&ocm_mv\"
echo \"op_servo_na = \$&servo_na\"
noise v(v1p,v1m) vnoise dec 20 0.1 1e6 1
setplot noise1
set filetype=ascii
write $::dir/noise.raw
quit
.endc
.end
"
    return $text
}

proc run_noise {code taps} {
    set deck [file join $::dir noise.sp]
    set log  [file join $::dir noise.log]
    set handle [open $deck w]
    puts $handle [noise_deck $code $taps]
    close $handle
    file delete [file join $::dir noise.raw]
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    set handle [open $log r]
    set output [read $handle]
    close $handle
    foreach pattern {{too small} {aborted} {Error} {ERROR} {error:} {failed!} {Unable to open}
            {No such file} {no such vector} {singular}} {
        foreach line [regexp -all -inline -line "^.*$pattern.*\$" $output] {
            error "ngspice stopped or failed in noise.sp: $line"
        }
    }
    if {$failed} {
        error "ngspice failed on noise.sp (see $log): $message"
    }
    noise::check_solver $output
    return $output
}

proc result {output key} {
    if {![regexp -line "^$key = (\\S+)\\s*$" $output -> value]} {
        error "no '$key' in the ngspice output"
    }
    return [noise::number $key $value]
}

# ----------------------------------------------------------------------------
# Process CPU time
# ----------------------------------------------------------------------------

proc cpu_seconds {} {
    set handle [open /proc/[pid]/stat r]
    set text [read $handle]
    close $handle
    if {[catch {exec getconf CLK_TCK} ticks] || ![string is integer -strict $ticks] || $ticks <= 0} {
        error "cannot read the clock tick rate: $ticks"
    }
    return [noise::stat_cpu_seconds $text $ticks]
}

# Any failure ends the bench with its message on one line, so that the
# sign-off report quotes the cause rather than the line that raised it.
if {[catch {
set dir     [measure::setting DIR]
set header  [measure::setting HEADER]
set netlist [measure::setting NETLIST]
set vdd     [noise::number vdd [measure::setting VDD]]
set ibias   [noise::number ibias [measure::setting IBIAS]]

# ----------------------------------------------------------------------------
# Trim code and block figures at 27 C
# ----------------------------------------------------------------------------

lassign [blocks::simulate [file join $dir blocks] $header $netlist $vdd $ibias \
    [list $temperature] [list [dict create name nominal rsh_rhigh ""]]] parse blocks_cpu
set case  [dict get $parse nominal]
set code  [dict get $case code]
set point [lindex [dict get $case points] 0]
set mu_dc [dict get $point mu_dc]

# The loop holds the mean tap count at 4 mu, and the white noise of the DAC
# units and Gd follow the number of taps that are on, so the nearest whole
# count is switched on (taps 1 up) and the rest are joined.
set taps_on [expr {max(0, min(4, round(4.0 * $mu_dc)))}]
set taps [list]
for {set tap 1} {$tap <= $taps_on} {incr tap} { lappend taps $tap }

# ----------------------------------------------------------------------------
# Input-referred density
# ----------------------------------------------------------------------------

set output [run_noise $code $taps]
set op_v1_mv [result $output op_v1_mv]
set op_ocm_mv [result $output op_ocm_mv]
set op_servo_na [result $output op_servo_na]
if {abs($op_v1_mv) > 1.0} {
    error "the servo left V1 at $op_v1_mv mV"
}
if {abs($op_ocm_mv) > 100.0} {
    error "ota1's output common mode stands $op_ocm_mv mV from VCM1"
}

set raw [noise::read_raw [file join $dir noise.raw]]
set frequencies [noise::column $raw frequency]
set input [noise::column $raw inoise_spectrum]

# Input-referred density in V/sqrt(Hz), for the datasheet's curves
set handle [open [file join $dir density.txt] w]
foreach frequency $frequencies density $input {
    puts $handle [format "%.6g %.6g" $frequency [expr {sqrt($density)}]]
}
close $handle

set kinds [noise::core_devices $netlist]
set groups [noise::group_densities $raw [list noise::device_group $kinds]]
foreach group {ota1 rsil rhigh switches bias c1 other} {
    if {![dict exists $groups $group]} {
        dict set groups $group [lrepeat [llength $frequencies] 0.0]
    }
}
set band [noise::inband_shares $raw $groups $length $cycle $band_low]
set inband [dict get $band power]
set shares [dict get $band shares]
foreach group {ota1 rsil rhigh} {
    if {[dict get $shares $group] <= 0} {
        error "$group devices give no noise in band"
    }
}

set fit [noise::fit $frequencies $input $band_low $fit_high]
if {[dict get $fit worst_pct] > $fit_limit_pct} {
    error [format "white plus flicker misses the .noise density by %.1f %% between %g and %g Hz" \
        [dict get $fit worst_pct] $band_low $fit_high]
}
set corner [noise::corner $fit]

# ----------------------------------------------------------------------------
# Model with the noise sequence
# ----------------------------------------------------------------------------
# Every flicker corner from 1 Hz to ten times the noise corner (10 to 25 kHz)
# is kept. The last result comes SETTLE + (RESULTS + 1) LEN cycles after
# reset release; one more LEN of samples is margin.

set top [expr {min(0.05 / $cycle, max(10e3, 10.0 * $corner))}]
set count [expr {$settle_cycles + ($results + 2) * $length}]
set sequence_path [file join $dir noise_sequence.txt]
noise::write_sequence $sequence_path \
    [noise::generate $fit $count $cycle $seed $band_low $top]

set parameters [model::parameters $point $vdd]
set words [model::run [file join $dir model] $parameters $length $results $sequence_path]

set characteristic [dict get [model::characteristic] coefficients]
set temperatures [list]
set densities [list]
foreach word $words {
    set mu [expr {double($word) / ($length * $length)}]
    lappend densities $mu
    lappend temperatures [model::temperature $characteristic $mu]
}
set mean_temperature [expr {[tcl::mathop::+ {*}$temperatures] / [llength $temperatures]}]
if {abs($mean_temperature - $temperature) > 2.0} {
    error [format "the model reads %.2f C at %g C through the characteristic" \
        $mean_temperature $temperature]
}
set resolution_mk [expr {1e3 * [noise::deviation $temperatures]}]

# ----------------------------------------------------------------------------
# The same from the density
# ----------------------------------------------------------------------------

set mean_mu [expr {[tcl::mathop::+ {*}$densities] / [llength $densities]}]
set x [expr {$model::units - $model::taps * $mean_mu}]
set slope [model::derivative $characteristic [expr {log($x)}]]
set current_sum 0.0
foreach k {1 2 3 4} { set current_sum [expr {$current_sum + [dict get $parameters i$k]}] }
set kelvin_per_volt [noise::kelvin_per_volt $slope $x $model::taps [dict get $parameters gd] $current_sum]
set inband_rms [expr {sqrt($inband)}]
set rms_density_mk [expr {1e3 * $kelvin_per_volt * $inband_rms}]
set agreement_pct [expr {100.0 * ($resolution_mk - $rms_density_mk) / $rms_density_mk}]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

puts [format "trim_code = %d" $code]
puts [format "mu_dc = %.5f" $mu_dc]
puts [format "taps_on = %d" $taps_on]
puts [format "i0_ua = %.4f" [expr {1e6 * [dict get $parameters i0]}]]
puts [format "dac_current_ua = %.4f" [expr {1e6 * $current_sum}]]
puts [format "gd_us = %.3f" [expr {1e6 * [dict get $parameters gd]}]]
puts [format "c1_pf = %.2f" [expr {1e12 * [dict get $parameters c1]}]]
puts [format "vos_uv = %.3f" [expr {1e6 * [dict get $parameters vos]}]]
puts [format "gain_db = %.1f" [expr {20.0 * log10([dict get $parameters gain])}]]
puts [format "op_v1_mv = %.4f" $op_v1_mv]
puts [format "op_servo_na = %.2f" $op_servo_na]
foreach group {ota1 rsil rhigh switches bias c1 other} {
    puts [format "share_%s_pct = %.4f" $group [dict get $shares $group]]
}
puts [format "white_nv = %.2f" [expr {1e9 * sqrt([dict get $fit white])}]]
puts [format "flicker_1hz_nv = %.1f" [expr {1e9 * sqrt([dict get $fit flicker])}]]
puts [format "flicker_alpha = %.3f" [dict get $fit alpha]]
puts [format "fit_error_pct = %.2f" [dict get $fit worst_pct]]
puts [format "flicker_corner_hz = %.1f" $corner]
puts [format "inband_rms_uv = %.3f" [expr {1e6 * $inband_rms}]]
puts [format "mk_per_uv = %.4f" [expr {1e-3 * $kelvin_per_volt}]]
puts [format "rms_density_mk = %.3f" $rms_density_mk]
puts [format "mean_temp_c = %.3f" $mean_temperature]
puts [format "results = %d" [llength $temperatures]]
puts [format "resolution_mk = %.3f" $resolution_mk]
puts [format "agreement_pct = %.1f" $agreement_pct]
puts [format "blocks_cpu_s = %.1f" $blocks_cpu]
puts [format "cpu_s = %.1f" [cpu_seconds]]
} message]} {
    puts stderr "resolution: [lindex [split $message \n] 0]"
    exit 1
}
