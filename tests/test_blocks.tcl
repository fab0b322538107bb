# ============================================================================
# test_blocks.tcl    tests of the block simulations for the model
# ============================================================================

source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. tcl blocks.tcl]
set cases [file join [file dirname [info script]] cases]
set scratch [file join [file dirname [info script]] .. build tests blocks]

proc read_case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc count {pattern text} {
    return [regexp -all -line -- $pattern $text]
}

set two_cases {{name nominal rsh_rhigh {}} {name code0 rsh_rhigh 1142.4}}
set two_temperatures {-40 27}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

set deck [blocks::deck head.spice cells.spice 1.2 1e-6 {-40 27 125} $two_cases]
check_equal "deck includes" [regexp -all -line {^\.include (\S+)$} $deck] 2
check "deck header first" {[string first ".include head.spice" $deck] < [string first ".include cells.spice" $deck]}
check_equal "deck one bridge" [count {^Xcore .* bridge_core$} $deck] 1
check_equal "deck one ota1" [count {^Xota1 .* ota1$} $deck] 1
check_equal "deck one bias" [count {^Xbias .* bias$} $deck] 1
# INP takes Y (through the testbench source), INM takes X
check_equal "deck ota1 inputs" [count {^Xota1\s+vdd 0 ib1 yin x v1p v1m vcm1 ota1$} $deck] 1
check_equal "deck C1 sides" [count {^Xc1p\s+v1p x cap_cmim} $deck][count {^Xc1m\s+v1m y cap_cmim} $deck] 11
check_equal "deck no .temp" [count {^\s*\.(temp|option.*temp)} $deck] 0
check_equal "deck temperatures" [count {^option temp=(-40|27|125)$} $deck] 8
check_equal "deck alterparam" [count {^alterparam rsh_rhigh = 1142.4$} $deck] 1
check "deck reset follows alterparam" {[regexp {alterparam rsh_rhigh = 1142.4\nreset\n} $deck]}
check_equal "deck trim searches" [count {^dc vsel 0 1 1 vcode 0 7 1$} $deck] 2
check_equal "deck sweeps" [count {^dc vsel 0 9 1$} $deck] 6
check_equal "deck one thread" [count {^set num_threads=1$} $deck] 1
# a tap that turns on lowers i, so Ik is I0 less the current with tap k
check_equal "deck tap sign" [count {^let c0_t0_i3 = idiff\[0\] - idiff\[4\]$} $deck] 1
check_equal "deck gd sign" [count {^let c0_t0_gd0 = \(idiff\[0\] - idiff\[6\]\)/0.01$} $deck] 1

check_error "deck no case" {blocks::deck h n 1.2 1e-6 {27} {}}
check_error "deck no temperature" {blocks::deck h n 1.2 1e-6 {} $two_cases}
check_error "deck garbled temperature" {blocks::deck h n 1.2 1e-6 {27 x} $two_cases}
check_error "deck garbled supply" {blocks::deck h n 1.2V 1e-6 {27} $two_cases}
check_error "deck garbled sheet" {blocks::deck h n 1.2 1e-6 {27} {{name a rsh_rhigh 13x0}}}
check_error "deck case twice" \
    {blocks::deck h n 1.2 1e-6 {27} {{name a rsh_rhigh {}} {name a rsh_rhigh 1400}}}
check_error "deck case without sheet" {blocks::deck h n 1.2 1e-6 {27} {{name a}}}
# the corner's sheet resistance cannot come back once a case has moved it
check_error "deck nominal after moved" \
    {blocks::deck h n 1.2 1e-6 {27} {{name a rsh_rhigh 1400} {name b rsh_rhigh {}}}}

# ----------------------------------------------------------------------------
# Parse
# ----------------------------------------------------------------------------

set result [blocks::parse [read_case blocks_output.txt] $two_cases $two_temperatures]
check_equal "parse cases" [dict keys $result] {nominal code0}
check_equal "parse code" [dict get $result nominal code] 4
check_equal "parse code of code0" [dict get $result code0 code] 0
check_near "parse mu_27" [dict get $result nominal mu_27] 0.52895327063 1e-12
set cold [lindex [dict get $result nominal points] 0]
set warm [lindex [dict get $result nominal points] 1]
check_equal "parse points" [llength [dict get $result nominal points]] 2
check_equal "parse temperature" [dict get $cold temp]/[dict get $warm temp] -40/27
check_near "parse i0 cold" [dict get $cold i0] 1.5124973529e-06 1e-18
check_near "parse i0 warm" [dict get $warm i0] 4.3948284509e-06 1e-18
check_near "parse i4" [dict get $warm i4] 2.0770221476e-06 1e-18
check_near "parse gd4" [dict get $warm gd4] 3.1785875366e-05 1e-16
check_near "parse c1" [dict get $warm c1] 5.4009487e-11 1e-20
# the offset keeps its sign
check_near "parse vos" [dict get $warm vos] -2.9363211573e-04 1e-15
check_near "parse vos of code0" [dict get [lindex [dict get $result code0 points] 0] vos] 1.2e-05 1e-15
check_near "parse tap of code0" [dict get [lindex [dict get $result code0 points] 1] i3] 2.3342e-06 1e-18

check_error "parse missing line" \
    {blocks::parse [read_case blocks_missing.txt] $two_cases $two_temperatures}
check_error "parse garbled value" \
    {blocks::parse [read_case blocks_garbled.txt] $two_cases $two_temperatures}
check_error "parse duplicated line" \
    {blocks::parse [read_case blocks_duplicated.txt] $two_cases $two_temperatures}
check_error "parse interleaved note" \
    {blocks::parse [read_case blocks_interleaved.txt] $two_cases $two_temperatures}
check_error "parse negative tap" \
    {blocks::parse [read_case blocks_negative_tap.txt] $two_cases $two_temperatures}
check_error "parse more temperatures" \
    {blocks::parse [read_case blocks_output.txt] $two_cases {-40 27 125}}
check_error "parse fewer temperatures" \
    {blocks::parse [read_case blocks_output.txt] $two_cases {-40}}
check_error "parse fewer cases" \
    {blocks::parse [read_case blocks_output.txt] [lrange $two_cases 0 0] $two_temperatures}
check_error "parse empty" {blocks::parse "" $two_cases $two_temperatures}

set text [read_case blocks_output.txt]
check_error "parse zero C1" \
    {blocks::parse [regsub -line {^c0_t1_c1 = .*$} $text {c0_t1_c1 = 0}] $two_cases $two_temperatures}
check_error "parse negative gain" \
    {blocks::parse [regsub -line {^c1_t0_gain = .*$} $text {c1_t0_gain = -3.67e3}] $two_cases $two_temperatures}
check_error "parse negative gd" \
    {blocks::parse [regsub -line {^c0_t0_gd0 = .*$} $text {c0_t0_gd0 = -2.1e-5}] $two_cases $two_temperatures}
check_error "parse code out of range" \
    {blocks::parse [regsub -line {^c1_code = .*$} $text {c1_code = 8}] $two_cases $two_temperatures}

# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

check_error "stop line" {blocks::run_failures "x\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\n"}
check_error "error line" {blocks::run_failures "Error: no such vector c0_t0_i0\n"}
check_error "deck's own check" \
    {blocks::run_failures "error: the servo left V1 more than 0.005 V from its target at 27 C\n"}
check_error "aborted" {blocks::run_failures "dc simulation(s) aborted\n"}
check_equal "notes pass" [blocks::run_failures [read_case blocks_output.txt]] ""
check_equal "singular warning passes" \
    [blocks::run_failures "Warning: singular matrix:  check node xbias.d4\n"] ""

# ----------------------------------------------------------------------------
# Run on linear stand-ins
# ----------------------------------------------------------------------------
# Known answers of the stand-ins at 27 C and VT = 0.768 V: Ik = VT/Ru_k,
# I0 = VT (Gn - Gp), Gd = Gn + Gp plus Gu for each tap on, A = 1500,
# Vos = -0.7 mV, C1 = 1.5 fF/um2 times the plate. Code 4 is nearest 0.525 at
# the nominal sheet, code 0 at 0.84 of it and code 7 at 1.12.

set header  [file join $cases blocks_header.spice]
set netlist [file join $cases blocks_netlist.spice]
set three_cases {{name nominal rsh_rhigh {}} {name code0 rsh_rhigh 1142.4} {name code7 rsh_rhigh 1523.2}}
if {[catch {blocks::simulate $scratch $header $netlist 1.2 1e-6 {-40 27} $three_cases} run]} {
    report 0 "run" "($run)"
} else {
    lassign $run result cpu
    check "run cpu" {$cpu >= 0 && $cpu < 30}
    check_equal "run codes" [lmap name {nominal code0 code7} {dict get $result $name code}] {4 0 7}
    set vt 0.768
    set unit 370e3
    set gu [expr {1.0 / $unit}]
    set gp [expr {2.92 / $unit}]
    set gn [expr {5.0 / $unit}]
    set point [lindex [dict get $result nominal points] 1]
    check_near "run vt" [dict get $point vt] $vt 1e-9
    check_near "run i0" [dict get $point i0] [expr {$vt * ($gn - $gp)}] 1e-12
    foreach k {1 2 3 4} {
        check_near "run i$k" [dict get $point i$k] [expr {$vt * $gu / (1 + 0.01 * $k)}] 1e-12
    }
    set taps [expr {$gu * (1 / 1.01 + 1 / 1.02 + 1 / 1.03 + 1 / 1.04)}]
    check_near "run gd0" [dict get $point gd0] [expr {$gn + $gp}] 1e-10
    check_near "run gd4" [dict get $point gd4] [expr {$gn + $gp + $taps}] 1e-10
    check_near "run mu_dc" [dict get $point mu_dc] [expr {($gn - $gp) / $taps}] 1e-6
    check_near "run mu_27" [dict get $result nominal mu_27] [expr {($gn - $gp) / $taps}] 1e-6
    check_near "run vos" [dict get $point vos] -0.7e-3 1e-7
    check_near "run gain" [dict get $point gain] 1500 0.1
    check_near "run c1" [dict get $point c1] [expr {1.5e-3 * 189.7e-6 * 189.7e-6}] 1e-15
    # -40 C reaches the resistors: rsil and rhigh at their coefficients
    set cold [lindex [dict get $result nominal points] 0]
    set gn_cold [expr {$gn / (1 - 2300e-6 * -67)}]
    set gp_cold [expr {$gp / (1 + 3100e-6 * -67)}]
    check_near "run i0 at -40 C" [dict get $cold i0] [expr {$vt * ($gn_cold - $gp_cold)}] 1e-12
    # code 0 runs with Ru at 0.84 of its value
    set moved [lindex [dict get $result code0 points] 1]
    check_near "run i1 of code0" [dict get $moved i1] [expr {$vt * $gu / 1.01 / 0.84}] 1e-12
}

check_error "run missing netlist" \
    {blocks::simulate $scratch $header [file join $cases no_such_netlist.spice] 1.2 1e-6 {27} $two_cases}

finish
