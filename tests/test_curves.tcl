# ============================================================================
# test_curves.tcl    datasheet curves from a run folder of test cases
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests curves]
set python [file join $root build curves-venv bin python]
source [file join $root tests harness.tcl]

if {![file executable $python]} {
    puts "FAIL no $python: make test builds the curves venv first"
    exit 1
}

proc copy_case {name target} {
    file mkdir [file dirname $target]
    file copy -force [file join $::cases $name] $target
}

# A run folder as the benches leave it, from the cases
proc assemble {run} {
    file delete -force $run
    set spec [file join $run spec]
    foreach name {typ slow_cold slow_hot fast_cold fast_hot typ_sample_1 typ_sample_2} {
        copy_case curves_errors.txt [file join $spec model $name errors.txt]
    }
    copy_case curves_points.txt [file join $spec model typ points.txt]
    foreach {corner temperature} {typ 27 slow_cold -40 slow_hot 125 fast_cold -40 fast_hot 125} {
        copy_case curves_conversion.log [file join $spec conversion $corner command.log]
        set channel [open [file join $::cases curves_header.spice]]
        set header [regsub -line {^\.temp .*$} [read $channel] ".temp $temperature"]
        close $channel
        set channel [open [file join $spec conversion $corner header.spice] w]
        puts -nonewline $channel $header
        close $channel
    }
    copy_case curves_conversion.sp [file join $spec conversion typ conversion.sp]
    copy_case curves_waveform.txt [file join $spec conversion typ waveform.txt]
    copy_case curves_bitstream_events.txt [file join $spec conversion typ bitstream_events.txt]
    copy_case curves_density.txt [file join $spec resolution typ density.txt]
    copy_case curves_resolution.log [file join $spec resolution typ command.log]
}

proc draw {run output} {
    file delete -force $output
    set code [catch {exec $::python [file join $::root doc curves.py] $run $output 2>@1} message]
    return [list $code $message]
}

# ----------------------------------------------------------------------------
# Good run
# ----------------------------------------------------------------------------
set run [file join $scratch run]
set output [file join $scratch png]
assemble $run
lassign [draw $run $output] code message
check_equal "good run exits 0" $code 0
foreach name {error_after_trim error_before_trim converted_value noise_density conversion_typ} {
    set path [file join $output $name.png]
    check "$name drawn" {[file exists $path] && [file size $path] > 5000 && [file size $path] < 100000}
}

# ----------------------------------------------------------------------------
# Bad inputs, each alone, must fail and name their file
# ----------------------------------------------------------------------------
foreach {case target} {
    curves_errors_garbled.txt     model/slow_hot/errors.txt
    curves_density_negative.txt   resolution/typ/density.txt
    curves_waveform_short.txt     conversion/typ/waveform.txt
    curves_bitstream_unknown.txt  conversion/typ/bitstream_events.txt
    curves_conversion_nomu.log    conversion/fast_cold/command.log
} {
    assemble $run
    copy_case $case [file join $run spec $target]
    lassign [draw $run $output] code message
    check "$case fails" {$code != 0 && [string first [file tail $target] $message] >= 0}
    check "$case draws nothing" {![file exists [file join $output error_after_trim.png]]}
}

assemble $run
file delete [file join $run spec model typ points.txt]
lassign [draw $run $output] code message
check "missing points fail" {$code != 0 && [string first points.txt $message] >= 0}

finish
