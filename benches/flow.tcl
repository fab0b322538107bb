# ============================================================================
# flow.tcl    violations and slack of the routed logic
# ============================================================================

namespace eval flow_bench {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable design  solidbridge_logic
    variable corners {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
proc flow_bench::read_text {path what} {
    if {![file isfile $path]} {
        error "$what missing: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc flow_bench::paths {work} {
    variable design
    set tail [file join ihp-sg13g2 $design base]
    set results [file join $work results $tail]
    set reports [file join $work reports $tail]
    set logs    [file join $work logs $tail]
    return [dict create \
        netlist [file join $results 6_final.v] \
        spef    [file join $results 6_final.spef] \
        odb     [file join $results 6_final.odb] \
        route   [file join $logs 5_2_route.json] \
        finish  [file join $reports 6_finish.rpt] \
        time    [file join $work flow_time.txt]]
}

# ----------------------------------------------------------------------------
# Parsing of the flow's reports
# ----------------------------------------------------------------------------
# A count must appear as a whole number, and exactly once unless the last of
# several is taken, so that a truncated or repeated report is an error rather
# than a zero.
proc flow_bench::count {text pattern what {which only}} {
    set found [regexp -all -inline -line -- $pattern $text]
    set number [expr {[llength $found] / 2}]
    if {$number == 0 || ($which eq "only" && $number != 1)} {
        error "expected one $what, found $number"
    }
    return [scan [lindex $found end] %d]
}

# The router's metrics hold one antenna check after each repair and one
# after the last, which is the one that counts.
proc flow_bench::parse_route {text} {
    set pattern {^\s*"%s"\s*:\s*(\d+)\s*,?\s*$}
    set key detailedroute__route__drc_errors
    dict set counts drc [count $text [format $pattern $key] $key]
    set key detailedroute__antenna__violating__nets
    dict set counts antenna [count $text [format $pattern $key] $key last]
    return $counts
}

proc flow_bench::parse_finish {text} {
    set counts {}
    foreach name {slew cap fanout} {
        dict set counts $name \
            [count $text "^max $name violation count (\\d+)\\s*\$" "max $name violation count"]
    }
    return $counts
}

proc flow_bench::parse_time {text} {
    set seconds 0.0
    foreach name {user_s system_s} {
        set found [regexp -all -inline -line -- "^$name (\[0-9\]+(?:\\.\[0-9\]+)?)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "expected one $name line in the flow's time record"
        }
        set seconds [expr {$seconds + [lindex $found 1]}]
    }
    return $seconds
}

# ----------------------------------------------------------------------------
# OpenSTA, one corner a session
# ----------------------------------------------------------------------------
# The SDC measures its port delays from the built tree, so it is read after
# the SPEF with clock_tree_built set.
proc flow_bench::sta_script {liberty netlist spef sdc} {
    variable design
    return [string map [list @LIBERTY@ $liberty @NETLIST@ $netlist @SPEF@ $spef \
            @SDC@ $sdc @DESIGN@ $design] {
set sta_recovery_removal_checks_enabled 1
read_liberty {@LIBERTY@}
read_verilog {@NETLIST@}
link_design @DESIGN@
read_spef {@SPEF@}
set ::clock_tree_built 1
read_sdc {@SDC@}
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "@@ setup"
report_checks -path_delay max -format slack_only
puts "@@ hold"
report_checks -path_delay min -format slack_only
puts "@@ recovery"
report_checks -path_delay max -path_group asynchronous -format end -group_path_count 100000
puts "@@ removal"
report_checks -path_delay min -path_group asynchronous -format end -group_path_count 100000
puts "@@ recovery_path"
report_checks -path_delay max -path_group asynchronous
puts "@@ removal_path"
report_checks -path_delay min -path_group asynchronous

# CTS load cells drive no net and so carry no parasitics
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    set pin [sta::find_pin $name]
    if {$pin eq "NULL" || [$pin net] ne "NULL"} { incr unannotated }
}
puts "@@ unannotated"
puts $unannotated
puts "@@ cells"
puts [llength [get_cells *]]
puts "@@ end"
}]
}

proc flow_bench::sections {text} {
    set found {}
    set name ""
    foreach line [split $text "\n"] {
        if {[regexp {^@@ (\w+)$} $line -> heading]} {
            if {[dict exists $found $heading]} {
                error "section $heading appears twice"
            }
            set name $heading
            dict set found $name {}
        } elseif {$name ne ""} {
            dict lappend found $name $line
        }
    }
    return $found
}

proc flow_bench::section {sections name} {
    if {![dict exists $sections $name]} {
        error "no $name section in the timing report"
    }
    return [dict get $sections $name]
}

# {group slack} from report_checks -format slack_only
proc flow_bench::parse_groups {lines what} {
    set groups {}
    set header 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [regexp {^-+$} $line]} continue
        if {[regexp {^Group\s+Slack$} $line]} {
            set header 1
        } elseif {$header && [regexp {^(\S.*?)\s+(-?[0-9]+\.[0-9]+)$} $line -> group slack]} {
            dict set groups $group $slack
        } else {
            error "unreadable $what line: $line"
        }
    }
    if {!$header || [dict size $groups] == 0} {
        error "no $what slack reported"
    }
    return $groups
}

# Endpoints from report_checks -format end, with the worst slack among them
proc flow_bench::parse_endpoints {lines what} {
    set count 0
    set worst ""
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [regexp {^-+$} $line]
                || [regexp {^(max|min)_delay/\w+ group \S+$} $line]
                || [regexp {^Required\s+Actual$} $line]
                || [regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $line]} continue
        if {![regexp {^\S+ \(\S+\)\s+-?[0-9.]+\s+-?[0-9.]+\s+(-?[0-9]+\.[0-9]+) \((MET|VIOLATED)\)$} \
                $line -> slack]} {
            error "unreadable $what line: $line"
        }
        incr count
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$count == 0} {
        error "no $what checks reported"
    }
    return [list $count $worst]
}

proc flow_bench::parse_path {lines what} {
    set text [join $lines "\n"]
    if {![regexp -line {^Startpoint: (\S+)} $text -> start]
            || ![regexp -line {^Endpoint: (\S+)} $text -> end]
            || ![regexp -line {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)$} $text -> slack]} {
        error "unreadable worst $what path"
    }
    return [list $start $end $slack]
}

proc flow_bench::parse_number {lines what} {
    set values [lsearch -all -inline -not -exact [lmap line $lines {string trim $line}] ""]
    if {[llength $values] != 1 || ![string is integer -strict [lindex $values 0]]} {
        error "unreadable $what: [join $values { }]"
    }
    return [lindex $values 0]
}

# The timing figures of one corner. Every group and check must be there, so
# that a report with recovery or removal left out fails.
proc flow_bench::parse_sta {text} {
    foreach line [split $text "\n"] {
        if {[regexp {^Error} $line]} {
            error "OpenSTA: $line"
        }
    }
    set sections [sections $text]
    section $sections end

    set setup [parse_groups [section $sections setup] setup]
    set hold  [parse_groups [section $sections hold] hold]
    foreach {groups what} [list $setup setup $hold hold] {
        foreach group {CLK asynchronous} {
            if {![dict exists $groups $group]} {
                error "no $group group in the $what report"
            }
        }
    }
    lassign [parse_endpoints [section $sections recovery] recovery] recovery_checks recovery
    lassign [parse_endpoints [section $sections removal] removal] removal_checks removal
    if {$recovery != [dict get $setup asynchronous] || $removal != [dict get $hold asynchronous]} {
        error "recovery or removal endpoints disagree with the group slack"
    }

    set unannotated [parse_number [section $sections unannotated] "unannotated drivers"]
    if {$unannotated != 0} {
        error "$unannotated connected drivers have no parasitics"
    }

    # The decimator's clock gate adds a group of its own
    set gating_setup ""
    set gating_hold  ""
    if {[dict exists $setup "gated clock"] != [dict exists $hold "gated clock"]} {
        error "the gated clock group is in only one of the setup and hold reports"
    }
    if {[dict exists $setup "gated clock"]} {
        set gating_setup [dict get $setup "gated clock"]
        set gating_hold  [dict get $hold "gated clock"]
    }

    return [dict create \
        gating_setup    $gating_setup \
        gating_hold     $gating_hold \
        setup           [tcl::mathfunc::min {*}[dict values $setup]] \
        hold            [tcl::mathfunc::min {*}[dict values $hold]] \
        recovery        $recovery \
        removal         $removal \
        recovery_checks $recovery_checks \
        removal_checks  $removal_checks \
        recovery_path   [parse_path [section $sections recovery_path] recovery] \
        removal_path    [parse_path [section $sections removal_path] removal] \
        cells           [parse_number [section $sections cells] "cell count"]]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
proc flow_bench::worst {timing key} {
    set values [lmap corner [dict keys $timing] {dict get $timing $corner $key}]
    return [tcl::mathfunc::min {*}$values]
}

proc flow_bench::figures {route finish timing cpu} {
    set drc     [dict get $route drc]
    set antenna [dict get $route antenna]
    set rules   [tcl::mathop::+ {*}[dict values $finish]]
    set lines [list \
        [format "violations = %d" [expr {$drc + $antenna + $rules}]] \
        [format "drc_violations = %d" $drc] \
        [format "antenna_violations = %d" $antenna]]
    foreach name {slew cap fanout} {
        lappend lines [format "max_%s_violations = %d" $name [dict get $finish $name]]
    }

    lappend lines [format "setup_slack_ns = %.3f" [worst $timing setup]]
    lappend lines [format "hold_slack_ns = %.3f" [worst $timing hold]]
    dict for {corner figures} $timing {
        lappend lines [format "setup_slack_%s_ns = %.3f" $corner [dict get $figures setup]]
        lappend lines [format "hold_slack_%s_ns = %.3f" $corner [dict get $figures hold]]
    }
    set first [lindex [dict keys $timing] 0]
    if {[dict exists $timing $first gating_setup] && [dict get $timing $first gating_setup] ne ""} {
        lappend lines [format "gating_setup_slack_ns = %.3f" [worst $timing gating_setup]]
        lappend lines [format "gating_hold_slack_ns = %.3f" [worst $timing gating_hold]]
    }
    lappend lines [format "recovery_slack_ns = %.3f" [worst $timing recovery]]
    lappend lines [format "removal_slack_ns = %.3f" [worst $timing removal]]

    set first [lindex [dict keys $timing] 0]
    lappend lines [format "recovery_checks = %d" [dict get $timing $first recovery_checks]]
    lappend lines [format "removal_checks = %d" [dict get $timing $first removal_checks]]
    lappend lines [format "cells = %d" [dict get $timing $first cells]]
    lappend lines [format "flow_cpu_s = %.1f" $cpu]
    return $lines
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
proc flow_bench::run_sta {script} {
    set sta [auto_execok sta]
    if {$sta eq ""} {
        error "sta not found on PATH"
    }
    if {[catch {exec -ignorestderr {*}$sta -no_init -exit $script 2>@1} output]} {
        error "OpenSTA failed on $script: [lindex [split $output \n] end]"
    }
    return $output
}

# Another flow folder may be named, to read a trial run.
proc flow_bench::main {argv} {
    variable root
    variable corners

    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    set work [file join $root build flow]
    if {[llength $argv] > 0} {
        set work [file normalize [lindex $argv 0]]
    }
    set files [paths $work]
    foreach {key what} {netlist "routed netlist" spef SPEF odb "routed design"} {
        read_text [dict get $files $key] $what
    }
    set route  [parse_route [read_text [dict get $files route] "routing metrics"]]
    set finish [parse_finish [read_text [dict get $files finish] "final report"]]
    set cpu    [parse_time [read_text [dict get $files time] "flow time record"]]

    if {[info exists ::env(SIGNOFF_DIR)]} {
        set out $::env(SIGNOFF_DIR)
    } else {
        set out [file join $work bench]
    }
    file mkdir $out

    set timing {}
    foreach {corner library} $corners {
        set script [file join $out sta_$corner.tcl]
        set channel [open $script w]
        puts $channel [sta_script [file join $liberty $library] [dict get $files netlist] \
            [dict get $files spef] [file join $root flow constraint.sdc]]
        close $channel

        set output [run_sta $script]
        set channel [open [file join $out sta_$corner.log] w]
        puts $channel $output
        close $channel
        if {[catch {parse_sta $output} figures]} {
            error "$corner corner: $figures (see [file join $out sta_$corner.log])"
        }
        dict set timing $corner $figures

        foreach check {recovery removal} {
            lassign [dict get $figures ${check}_path] start end slack
            puts "worst $check at $corner: $start to $end, slack $slack ns"
        }
    }

    puts [join [figures $route $finish $timing $cpu] "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow_bench::main $argv} message]} {
        puts stderr "flow: [lindex [split $message \n] 0]"
        exit 1
    }
}
