# ============================================================================
# test_flow.tcl    report parsing and failure paths of the flow bench
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches flow.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests flow]
source [file join $root tests harness.tcl]
source $script

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set slow   [read_case flow_sta_slow.txt]
set fast   [read_case flow_sta_fast.txt]
set route  [read_case flow_route.json]
set finish [read_case flow_finish.rpt]
set time   [read_case flow_time.txt]

# ----------------------------------------------------------------------------
# Flow reports
# ----------------------------------------------------------------------------
set counts [flow_bench::parse_route $route]
check_equal "route drc" [dict get $counts drc] 0
check_equal "route antenna" [dict get $counts antenna] 0

# The antenna count after the last repair is the one that counts.
set failing [string map {
    {"detailedroute__route__drc_errors": 0,} {"detailedroute__route__drc_errors": 7,}
} $route]
set key {"detailedroute__antenna__violating__nets": 0}
set first [string first $key $failing]
set second [string first $key $failing [expr {$first + 1}]]
foreach {at count} [list $second 3 $first 5] {
    set failing [string replace $failing $at [expr {$at + [string length $key] - 1}] \
        "\"detailedroute__antenna__violating__nets\": $count"]
}
set counts [flow_bench::parse_route $failing]
check_equal "route drc counted" [dict get $counts drc] 7
check_equal "route antenna after the last repair" [dict get $counts antenna] 3

check_error "route drc missing" {
    flow_bench::parse_route [regsub -line {^.*"detailedroute__route__drc_errors":.*$} $route ""]
}
check_error "route drc twice" {
    flow_bench::parse_route "$route\n\t\"detailedroute__route__drc_errors\": 0,\n"
}
check_error "route drc not a count" {
    flow_bench::parse_route [string map {{"detailedroute__route__drc_errors": 0,} {"detailedroute__route__drc_errors": x,}} $route]
}
check_error "route antenna missing" {
    flow_bench::parse_route [regsub -all -line {^.*"detailedroute__antenna__violating__nets".*$} $route ""]
}
check_error "route empty" {flow_bench::parse_route ""}

set counts [flow_bench::parse_finish $finish]
check_equal "finish counts" [list [dict get $counts slew] [dict get $counts cap] [dict get $counts fanout]] {0 0 0}
set counts [flow_bench::parse_finish [string map {"max cap violation count 0" "max cap violation count 12"} $finish]]
check_equal "finish cap counted" [dict get $counts cap] 12
check_equal "finish slew apart from cap" [dict get $counts slew] 0
check_error "finish fanout missing" {
    flow_bench::parse_finish [string map {"max fanout violation count 0" ""} $finish]
}
check_error "finish garbled" {
    flow_bench::parse_finish [string map {"max slew violation count 0" "max slew violation count -"} $finish]
}

check_near "flow cpu" [flow_bench::parse_time $time] 332.99 0.01
check_error "flow cpu without system" {flow_bench::parse_time "user_s 670.09\n"}
check_error "flow cpu garbled" {flow_bench::parse_time "user_s x\nsystem_s 28.35\n"}

# ----------------------------------------------------------------------------
# Timing at one corner
# ----------------------------------------------------------------------------
set timing [flow_bench::parse_sta $slow]
check_near "slow setup" [dict get $timing setup] 485.40 0.005
check_near "slow hold" [dict get $timing hold] 0.21 0.005
check_near "slow recovery" [dict get $timing recovery] 497.05 0.005
check_near "slow removal" [dict get $timing removal] 0.60 0.005
check_equal "slow recovery checks" [dict get $timing recovery_checks] 166
check_equal "slow removal checks" [dict get $timing removal_checks] 166
check_equal "slow cells" [dict get $timing cells] 1446
check_equal "slow removal path" [lrange [dict get $timing removal_path] 0 1] \
    [list {synchronizer.RST_SYNC_N$_DFF_PN0_} {filter.settle_count[2]$_DFFE_PN0P_}]

set timing [flow_bench::parse_sta $fast]
check_near "fast setup" [dict get $timing setup] 485.75 0.005
check_near "fast hold" [dict get $timing hold] 0.09 0.005
check_near "fast removal" [dict get $timing removal] 0.24 0.005

# A violated hold path must come through as a negative slack.
set violated [regsub -line {^CLK(\s+)0\.09$} $fast {CLK\1-0.35}]
check_near "negative hold" [dict get [flow_bench::parse_sta $violated] hold] -0.35 0.005

# The clock gate's group counts toward setup and hold, and it must be in both.
set gated [regsub -line {^CLK(\s+)485\.40$} $slow "gated clock      248.81\nCLK\\1485.40"]
set gated [regsub -line {^CLK(\s+)0\.21$} $gated "gated clock        0.15\nCLK\\10.21"]
set timing [flow_bench::parse_sta $gated]
check_near "gated setup is the worst" [dict get $timing setup] 248.81 0.005
check_near "gated hold is the worst" [dict get $timing hold] 0.15 0.005
check_near "gating setup" [dict get $timing gating_setup] 248.81 0.005
check_near "gating hold" [dict get $timing gating_hold] 0.15 0.005
check_equal "no gating group" [dict get [flow_bench::parse_sta $slow] gating_setup] ""
check_error "gated clock in setup only" {
    flow_bench::parse_sta [regsub -line {^CLK(\s+)485\.40$} $slow "gated clock      248.81\nCLK\\1485.40"]
}

check_error "sta error line" {flow_bench::parse_sta "Error: 6_final.spef not found\n$slow"}
check_error "sta truncated" {flow_bench::parse_sta [string range $slow 0 [string first "@@ removal" $slow]]}
check_error "sta no end" {flow_bench::parse_sta [string map {"@@ end" ""} $slow]}
check_error "sta without recovery group" {
    flow_bench::parse_sta [regsub -all -line {^asynchronous\s+\S+$} $slow ""]
}
check_error "sta garbled group slack" {
    flow_bench::parse_sta [regsub -line {^CLK(\s+)485\.40$} $slow {CLK\1485,40}]
}
check_error "sta garbled endpoint" {
    flow_bench::parse_sta [regsub -line {497\.05 \(MET\)$} $slow {497.05 MET}]
}
check_error "sta endpoints against group" {
    flow_bench::parse_sta [regsub -line {^asynchronous(\s+)497\.05$} $slow {asynchronous\1400.00}]
}
check_error "sta unannotated" {
    flow_bench::parse_sta [regsub {@@ unannotated\n0\n} $slow "@@ unannotated\n3\n"]
}
check_error "sta section twice" {flow_bench::parse_sta "$slow\n@@ cells\n1446\n"}
check_error "sta empty" {flow_bench::parse_sta ""}

# ----------------------------------------------------------------------------
# Worst of two corners, in both orders
# ----------------------------------------------------------------------------
set corner_a [dict create setup 484.8 hold 0.30 recovery 496.9 removal 0.70 \
    recovery_checks 166 removal_checks 166 cells 1758]
set corner_b [dict create setup 485.5 hold 0.12 recovery 496.2 removal 0.90 \
    recovery_checks 166 removal_checks 166 cells 1758]
set routed  [dict create drc 2 antenna 1]
set clean   [dict create slew 0 cap 3 fanout 0]
foreach order [list [list slow $corner_a fast $corner_b] [list fast $corner_b slow $corner_a]] {
    set lines [flow_bench::figures $routed $clean $order 698.44]
    set name [lindex $order 0]
    check_equal "setup worst ($name first)" [lsearch -inline $lines "setup_slack_ns = *"] "setup_slack_ns = 484.800"
    check_equal "hold worst ($name first)" [lsearch -inline $lines "hold_slack_ns = *"] "hold_slack_ns = 0.120"
    check_equal "recovery worst ($name first)" [lsearch -inline $lines "recovery_slack_ns = *"] "recovery_slack_ns = 496.200"
    check_equal "removal worst ($name first)" [lsearch -inline $lines "removal_slack_ns = *"] "removal_slack_ns = 0.700"
    check_equal "slow hold ($name first)" [lsearch -inline $lines "hold_slack_slow_ns = *"] "hold_slack_slow_ns = 0.300"
}
check_equal "violations summed" [lsearch -inline $lines "violations = *"] "violations = 6"
check_equal "cpu printed" [lsearch -inline $lines "flow_cpu_s = *"] "flow_cpu_s = 698.4"

# ----------------------------------------------------------------------------
# Missing results
# ----------------------------------------------------------------------------
proc run_bench {work} {
    global script
    set status [catch {exec [info nameofexecutable] $script $work 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $status $output]
}

file delete -force $scratch
file mkdir $scratch
lassign [run_bench $scratch] status output
check_equal "empty folder fails" $status 1
check "empty folder names the netlist" {[string match "flow: routed netlist missing:*" $output]}
check "one line" {[llength [split [string trim $output] "\n"]] == 1}

set results [file join $scratch results ihp-sg13g2 solidbridge_logic base]
write_file [file join $results 6_final.v] "module solidbridge_logic;\nendmodule\n"
write_file [file join $results 6_final.odb] "odb"
lassign [run_bench $scratch] status output
check "no SPEF fails" {$status == 1 && [string match "flow: SPEF missing:*" $output]}

write_file [file join $results 6_final.spef] "*SPEF\n"
lassign [run_bench $scratch] status output
check "no metrics fails" {$status == 1 && [string match "flow: routing metrics missing:*" $output]}

write_file [file join $scratch logs ihp-sg13g2 solidbridge_logic base 5_2_route.json] "\{\n\}\n"
lassign [run_bench $scratch] status output
check "garbled metrics fails" {$status == 1 && [string match "flow: expected one detailedroute__route__drc_errors*" $output]}

finish
