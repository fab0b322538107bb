# ============================================================================
# test_noise.tcl    tests of the noise measurements and sequences
# ============================================================================

source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. tcl noise.tcl]
set cases [file join [file dirname [info script]] cases]

# ----------------------------------------------------------------------------
# .noise output
# ----------------------------------------------------------------------------

# R1 = 1k and R2 = 3k: R1 gives 3/4 of the output noise, R2 1/4
set raw [noise::read_raw [file join $cases noise_divider_raw.txt]]
check_equal "raw points" [llength [noise::column $raw frequency]] 5
check_near "raw last frequency" [lindex [noise::column $raw frequency] end] 100.0 1e-9
check_equal "device totals" [noise::device_totals [dict get $raw names]] {onoise_r1 onoise_r2}
set groups [noise::group_densities $raw {string toupper}]
set total [lindex [noise::column $raw onoise_spectrum] 0]
check_near "R1 share" [expr {[lindex [dict get $groups R1] 0] / $total}] 0.75 1e-6
check_near "R2 share" [expr {[lindex [dict get $groups R2] 0] / $total}] 0.25 1e-6

# thermal noise of 4 kOhm against 1k || 3k at the output: gain 3/4
set input [lindex [noise::column $raw inoise_spectrum] 0]
check_near "input referred" [expr {$input / $total}] [expr {1.0 / 0.5625}] 1e-6

check_error "raw missing" {noise::read_raw [file join $cases noise_no_such_raw.txt]}
check_error "raw garbled" {noise::read_raw [file join $cases noise_garbled_raw.txt]}
check_error "raw truncated" {noise::read_raw [file join $cases noise_truncated_raw.txt]}
check_error "raw not a rawfile" {noise::read_raw [file join $cases noise_divider.sp]}
check_error "raw without devices" {
    noise::group_densities [noise::read_raw [file join $cases noise_totals_only_raw.txt]] {string toupper}
}
check_error "column missing" {noise::column $raw onoise_r3}

# a device left out of the totals breaks their sum
set partial [dict create names {frequency onoise_a onoise_a_thermal onoise_spectrum} \
    columns {{1 10} {1e-18 1e-18} {1e-18 1e-18} {2e-18 2e-18}}]
check_error "totals short of the output" {noise::group_densities $partial {string toupper}}

# ----------------------------------------------------------------------------
# sinc2 band
# ----------------------------------------------------------------------------

check_near "sinc2 at DC" [noise::sinc2_gain 0.0 2500 2e-6] 1.0 1e-12
check_near "sinc2 null" [noise::sinc2_gain 200.0 2500 2e-6] 0.0 1e-12
# half way to the first null: (sin(pi/2) / (2500 sin(pi/5000)))^4
check_near "sinc2 at 100 Hz" [noise::sinc2_gain 100.0 2500 2e-6] \
    [expr {pow(1.0 / (2500 * sin(acos(-1) / 5000.0)), 4)}] 1e-9

# White density S0 through the triangle of 2 LEN - 1 weights: the power is
# S0 (2 LEN^2 + 1) / (6 LEN^3 T), less about S0 times the band below 1 Hz.
set white 1e-15
set frequencies [list]
for {set k -10} {$k <= 60} {incr k} { lappend frequencies [expr {pow(10.0, $k / 10.0)}] }
set flat [lrepeat [llength $frequencies] $white]
set expected [expr {$white * ((2.0 * 2500 * 2500 + 1) / (6.0 * pow(2500, 3) * 2e-6) - 1.0)}]
check_near "sinc2 white power" [noise::inband_power $frequencies $flat 2500 2e-6 1.0] \
    $expected [expr {2e-3 * $expected}]
# LEN 128: 1/(3 LEN T) = 1302 Hz
set expected [expr {$white * ((2.0 * 128 * 128 + 1) / (6.0 * pow(128, 3) * 2e-6) - 1.0)}]
check_near "sinc2 white power, LEN 128" [noise::inband_power $frequencies $flat 128 2e-6 1.0] \
    $expected [expr {2e-3 * $expected}]

# 1/f from 1 Hz: the first lobe dominates, and the power must fall with LEN
set flicker [lmap f $frequencies {expr {1e-12 / $f}}]
set long [noise::inband_power $frequencies $flicker 2500 2e-6 1.0]
set short [noise::inband_power $frequencies $flicker 128 2e-6 1.0]
check "flicker power grows with the band" {$short > $long}
check "flicker power of LEN 2500 near 1e-12 ln(100)" {$long > 2.5e-12 && $long < 5e-12}

check_error "band beyond the points" {noise::inband_power {1 10 100} {1 1 1} 2500 2e-6 1.0}
check_error "band frequencies falling" {noise::inband_power {1e6 1 0.1} {1 1 1} 2500 2e-6 1.0}
check_error "band negative density" {noise::inband_power $frequencies [lreplace $flat 3 3 -1e-15] 2500 2e-6 1.0}
check_error "band garbled density" {noise::inband_power $frequencies [lreplace $flat 3 3 x] 2500 2e-6 1.0}

# ----------------------------------------------------------------------------
# White plus flicker fit and corner
# ----------------------------------------------------------------------------

set frequencies [list]
for {set k 0} {$k <= 80} {incr k} { lappend frequencies [expr {pow(10.0, $k / 20.0)}] }
set density [lmap f $frequencies {expr {1.7e-15 + 2.1e-12 * pow($f, -0.9)}}]
set fit [noise::fit $frequencies $density 1.0 1e4]
check_near "fit white" [dict get $fit white] 1.7e-15 1.7e-17
check_near "fit flicker" [dict get $fit flicker] 2.1e-12 2.1e-14
check_near "fit alpha" [dict get $fit alpha] 0.9 1e-6
check "fit error" {[dict get $fit worst_pct] < 0.1}
check_near "fit density at 100 Hz" [noise::fit_density $fit 100.0] \
    [expr {1.7e-15 + 2.1e-12 * pow(100.0, -0.9)}] 1e-18

# a density with a pole is no white plus flicker
set pole [lmap f $frequencies {expr {1e-14 / (1.0 + pow($f / 100.0, 2)) + 1e-12 / $f}}]
check "fit error of a pole" {[dict get [noise::fit $frequencies $pole 1.0 1e4] worst_pct] > 20}
check_error "fit too few points" {noise::fit {1 2 3} {1 1 1} 1.0 10.0}
check_error "fit garbled" {noise::fit $frequencies [lreplace $density 4 4 nan] 1.0 1e4}

check_near "corner" [noise::corner {white 1e-15 flicker 1e-12 alpha 1.0}] 1000.0 1e-6
check_near "corner alpha 0.9" [noise::corner {white 1e-15 flicker 1e-12 alpha 0.9}] \
    [expr {pow(1000.0, 1.0 / 0.9)}] 1e-6
check_near "corner flicker doubled" [noise::corner {white 1e-15 flicker 2e-12 alpha 1.0}] 2000.0 1e-6
check_error "corner without flicker" {noise::corner {white 1e-15 flicker 0 alpha 1.0}}

# ----------------------------------------------------------------------------
# Seeded sequences
# ----------------------------------------------------------------------------

noise::seed 7
set first [noise::gaussians 1000]
noise::seed 7
check_equal "same seed" [noise::gaussians 1000] $first
noise::seed 8
check "another seed" {[noise::gaussians 1000] ne $first}
check_near "gaussian variance" [expr {pow([noise::deviation $first], 2)}] 1.0 0.15
check_error "seed garbled" {noise::seed x}

set level {white 1e-12 flicker 1e-10 alpha 1.0}
set one [noise::generate $level 2000 1e-3 5 1.0 50.0]
check_equal "sequence length" [llength $one] 2000
check_equal "sequence same seed" [noise::generate $level 2000 1e-3 5 1.0 50.0] $one
check "sequence another seed" {[noise::generate $level 2000 1e-3 6 1.0 50.0] ne $one}
check_error "sequence without white" {noise::generate {flicker 1e-10 alpha 1.0} 100 1e-3 5 1.0 50.0}
check_error "sequence top near the rate" {noise::generate $level 100 1e-3 5 1.0 400.0}

# The made density follows the fit within 3.5 % from 1.5 Hz to a thirtieth
# of the top corner, and flattens below 1 Hz
set plan [noise::plan {white 1e-15 flicker 1e-12 alpha 1.0} 2e-6 1.0 1e4]
set worst 0.0
foreach f {1.5 2.0 3.0 5.0 8.0 12.0 20.0 50.0 100.0 200.0 330.0} {
    set miss [expr {abs([noise::sequence_density $plan $f] / (1e-15 + 1e-12 / $f) - 1.0)}]
    if {$miss > $worst} { set worst $miss }
}
check "sequence density against the fit" {$worst < 0.035}
check "sequence density flat below low" \
    {[noise::sequence_density $plan 0.1] < 2.0 * [noise::sequence_density $plan 0.5]}
set plan [noise::plan {white 1e-15 flicker 1e-12 alpha 0.8} 2e-6 1.0 1e4]
set miss [expr {[noise::sequence_density $plan 10.0] / (1e-15 + 1e-12 * pow(10.0, -0.8)) - 1.0}]
check "sequence density at alpha 0.8" {abs($miss) < 0.03}

# Levels from a record at 1 kHz against the density it is made to have:
# 64 segments of 2048 samples (0.49 Hz bins), eight bins where flicker
# noise is 84 % of the density or more and eight where white noise is 94 %.
# Each region is averaged over its bins, which leaves a spread of about
# 5 %, so 20 % holds and a factor of 2 in either level cannot.
set record [noise::generate $level 131072 1e-3 11 1.0 50.0]
set plan [noise::plan $level 1e-3 1.0 50.0]
set low_bins {3.0 4.0 5.0 6.0 7.0 8.0 9.0 10.0}
set high_bins {300.0 320.0 340.0 360.0 380.0 400.0 420.0 440.0}
set estimates [noise::welch $record 1000.0 2048 [concat $low_bins $high_bins]]
set flicker_ratio 0.0
set white_ratio 0.0
foreach f $low_bins value [lrange $estimates 0 7] {
    set flicker_ratio [expr {$flicker_ratio + $value / [noise::sequence_density $plan $f] / 8.0}]
}
foreach f $high_bins value [lrange $estimates 8 end] {
    set white_ratio [expr {$white_ratio + $value / [noise::sequence_density $plan $f] / 8.0}]
}
check_near "record flicker level" $flicker_ratio 1.0 0.2
check_near "record white level" $white_ratio 1.0 0.2
check "record white region is white" {[noise::sequence_density $plan 300.0] < 1.06e-12}
check "record flicker region is flicker" {[noise::sequence_density $plan 10.0] > 5.0 * 1e-12}

# ----------------------------------------------------------------------------
# Averaged periodogram
# ----------------------------------------------------------------------------

# sine of amplitude 2 on bin 64 of 1024 at 1 kHz: A^2 N / (3 fs) with Hann
set sine [list]
for {set n 0} {$n < 4096} {incr n} { lappend sine [expr {2.0 * sin(2.0 * acos(-1) * 62.5 * $n / 1000.0)}] }
lassign [noise::welch $sine 1000.0 1024 {62.5 125.0}] on_bin off_bin
check_near "periodogram of a sine" $on_bin [expr {4.0 * 1024 / 3000.0}] 1e-6
check "periodogram off the sine" {$off_bin < 1e-9}
# unit-variance white noise at 1 kHz: 2 / fs
noise::seed 3
set white_record [noise::gaussians 65536]
set values [noise::welch $white_record 1000.0 1024 {100.0 150.0 200.0 250.0 300.0 350.0 400.0 450.0}]
check_near "periodogram of white noise" [expr {[tcl::mathop::+ {*}$values] / 8.0}] 2e-3 2e-4
check_error "periodogram too short" {noise::welch {1 2 3} 1000.0 1024 {100.0}}

# ----------------------------------------------------------------------------
# Statistics and conversion
# ----------------------------------------------------------------------------

check_near "deviation" [noise::deviation {2 4 4 4 5 5 7 9}] [expr {sqrt(32.0 / 7.0)}] 1e-12
check_near "deviation scaled" [noise::deviation {4 8 8 8 10 10 14 18}] [expr {2 * sqrt(32.0 / 7.0)}] 1e-12
check_error "deviation of one value" {noise::deviation {3}}
check_error "deviation garbled" {noise::deviation {1 2 x}}

# slope -100 K per unit of ln x at x = 2.9, Gd 54 uS against 8.3 uA of DAC
check_near "kelvin per volt" [noise::kelvin_per_volt -100.0 2.9 4 54e-6 8.3e-6] \
    [expr {100.0 * 4 / 2.9 * 54e-6 / 8.3e-6}] 1e-9
check_error "kelvin per volt with no DAC" {noise::kelvin_per_volt -100.0 2.9 4 54e-6 0}

set stat "1234 (tclsh 8.6) R 1 2 3 4 5 6 7 8 9 10 250 50 120 80 20 0 1 0 100"
check_near "process CPU" [noise::stat_cpu_seconds $stat 100] 5.0 1e-12
check_error "process CPU garbled" {noise::stat_cpu_seconds "1234 (tclsh) R 1 2 3" 100}
check_error "process CPU no name" {noise::stat_cpu_seconds "1234 tclsh R" 100}

finish
