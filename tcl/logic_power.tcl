# ============================================================================
# logic_power.tcl    logic power from OpenSTA with the bitstream's activity
# ============================================================================

namespace eval logic_power {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable design    solidbridge_logic
    variable period_ns 500
    variable bench     logic_power_tb
}

# ----------------------------------------------------------------------------
# Tools and files
# ----------------------------------------------------------------------------
proc logic_power::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name not found on PATH"
    }
    return [lindex $path 0]
}

proc logic_power::run {args} {
    if {[catch {exec -ignorestderr {*}$args 2>@1} output options]} {
        set lines [split [string trimright $output] "\n"]
        error "[file tail [lindex $args 0]] failed: [lindex $lines end]"
    }
    return $output
}

proc logic_power::read_text {path what} {
    if {![file isfile $path]} {
        error "$what missing: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc logic_power::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------------
# Gate-level simulation
# ----------------------------------------------------------------------------
# The routed netlist leaves out physical-only cells, but any cell that the
# kit's models lack and that has no connections gets an empty stand-in.
proc logic_power::stand_ins {netlist models} {
    variable design
    set defined [regexp -all -inline -line {^\s*module\s+(\w+)} $models]
    set known {}
    foreach {match name} $defined {
        dict set known $name 1
    }
    set missing {}
    foreach {match cell instance ports} [regexp -all -inline -line \
            {^\s*(\w+)\s+(\S+)\s*\((.*)$} $netlist] {
        if {$cell in {module input output wire inout assign} || $cell eq $design} continue
        if {[dict exists $known $cell]} continue
        if {[string trim $ports] ne ");"} {
            error "cell $cell of $instance has no model and has connections"
        }
        dict set missing $cell 1
    }
    set text ""
    foreach cell [dict keys $missing] {
        append text "module $cell ();\nendmodule\n"
    }
    return $text
}

# DECISION takes each bit in P3, as the comparator's latch does, and the
# dump covers the last 2 LEN bitstream cycles, up to P3 after the last shift.
proc logic_power::testbench {count length} {
    variable design
    variable period_ns
    variable bench
    set half [expr {$period_ns / 2}]
    return [string map [list @BENCH@ $bench @DESIGN@ $design @COUNT@ $count \
            @WINDOW@ [expr {$count - 2 * $length}] @LENGTH@ $length @HALF@ $half \
            @RELEASE@ [expr {2 * $period_ns + $half / 2}]] {`timescale 1ns / 1ps

module @BENCH@;

    localparam int COUNT  = @COUNT@;
    localparam int WINDOW = @WINDOW@;

    logic        CLK      = 1'b0;
    logic        RST_N    = 1'b0;
    logic        DECISION = 1'b0;
    logic [11:0] LEN      = 12'd@LENGTH@;
    logic [3:0]  PHASE_N;
    logic        EVAL_N;
    logic [4:1]  TAP;
    logic [4:1]  TAP_N;
    logic        BS;
    logic        STROBE;
    logic [23:0] DOUT;
    logic        DVALID;
    logic        bits [0:COUNT-1];
    int          taken    = 0;
    longint      start_ns = -1;

    @DESIGN@ dut (.*);

    always #@HALF@ CLK = !CLK;

    initial begin
        $readmemb("bits.txt", bits);
        #@RELEASE@ RST_N = 1'b1;
    end

    always @(negedge CLK) begin
        if (PHASE_N[3] === 1'b0) begin
            if (taken == WINDOW) begin
                start_ns = $time;
                $dumpfile("activity.vcd");
                $dumpvars(0, dut);
            end
            if (taken == COUNT) begin
                $display("RESULT start_ns=%0d end_ns=%0d dout=%0d dvalid=%b",
                         start_ns, $time, DOUT, DVALID);
                $finish;
            end
            DECISION <= bits[taken];
            taken    <= taken + 1;
        end
    end

endmodule
}]
}

proc logic_power::parse_result {text} {
    set found [regexp -all -inline -line \
        {^RESULT start_ns=(\d+) end_ns=(\d+) dout=(\d+) dvalid=([01])$} $text]
    if {[llength $found] != 5} {
        error "the gate-level simulation gave no single readable result line"
    }
    lassign $found match start end dout dvalid
    return [dict create start_ns $start end_ns $end dout $dout dvalid $dvalid]
}

# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------
proc logic_power::sta_script {liberty netlist spef sdc vcd} {
    variable design
    variable bench
    return [string map [list @LIBERTY@ $liberty @NETLIST@ $netlist @SPEF@ $spef \
            @SDC@ $sdc @VCD@ $vcd @DESIGN@ $design @BENCH@ $bench] {
read_liberty {@LIBERTY@}
read_verilog {@NETLIST@}
link_design @DESIGN@
read_spef {@SPEF@}
set ::clock_tree_built 1
read_sdc {@SDC@}
read_vcd -scope @BENCH@/dut {@VCD@}

puts "@@ annotation"
report_activity_annotation
puts "@@ phase"
puts [lindex [get_property [get_ports {PHASE_N[0]}] activity] 0]
puts "@@ power"
report_power -digits 6
puts "@@ end"
}]
}

proc logic_power::section {text name} {
    set lines {}
    set inside 0
    set seen 0
    foreach line [split $text "\n"] {
        if {[regexp {^@@ (\w+)$} $line -> heading]} {
            set inside [expr {$heading eq $name}]
            incr seen $inside
        } elseif {$inside} {
            lappend lines $line
        }
    }
    if {$seen != 1} {
        error "expected one $name section in the OpenSTA output, found $seen"
    }
    return $lines
}

# report_power states its unit in the header, and each group's line holds
# internal, switching, leakage and total power followed by a percentage.
proc logic_power::parse_power {lines} {
    set scale ""
    set groups {}
    foreach line $lines {
        if {[regexp {Power \((\w+)\)\s*$} $line -> unit]} {
            switch -- $unit {
                Watts - W { set scale 1e6 }
                mW        { set scale 1e3 }
                uW        { set scale 1.0 }
                default   { error "unknown power unit $unit" }
            }
        } elseif {[regexp {^(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$} $line \
                -> group internal switching leakage total]} {
            if {$scale eq ""} {
                error "power figures ahead of their unit"
            }
            foreach value [list $internal $switching $leakage $total] {
                if {![string is double -strict $value]} {
                    error "unreadable power line: $line"
                }
            }
            dict set groups $group [lmap value [list $internal $switching $leakage $total] {
                expr {$value * $scale}
            }]
        }
    }
    foreach group {Sequential Combinational Clock Total} {
        if {![dict exists $groups $group]} {
            error "no $group line in the power report"
        }
    }
    lassign [dict get $groups Total] internal switching leakage total
    if {abs($internal + $switching + $leakage - $total) > 0.01 * abs($total) + 1e-6} {
        error "power parts do not add up to the total"
    }
    return [dict create \
        power_uw         $total \
        internal_uw      $internal \
        switching_uw     $switching \
        leakage_uw       $leakage \
        sequential_uw    [lindex [dict get $groups Sequential] 3] \
        combinational_uw [lindex [dict get $groups Combinational] 3] \
        clock_uw         [lindex [dict get $groups Clock] 3]]
}

# Every pin must take its activity from the dump, and PHASE_N[0] must show
# the phase ring's one transition in every two CLK periods, which holds the
# window and the time scale to what the dump covers.
proc logic_power::parse_report {text} {
    foreach line [split $text "\n"] {
        if {[regexp {^Error} $line]} {
            error "OpenSTA: $line"
        }
    }
    section $text end

    set annotated ""
    set unannotated ""
    foreach line [section $text annotation] {
        regexp {^vcd\s+(\d+)$} [string trim $line] -> annotated
        regexp {^unannotated\s+(\d+)$} [string trim $line] -> unannotated
    }
    if {$annotated eq "" || $unannotated eq ""} {
        error "unreadable activity annotation"
    }
    if {$annotated == 0 || $unannotated != 0} {
        error "activity annotated on $annotated pins, $unannotated left out"
    }

    set phase [string trim [join [section $text phase] ""]]
    if {![regexp {^[0-9]+(\.[0-9]*)?([eE][+-]?[0-9]+)?$} $phase]} {
        error "unreadable PHASE_N activity: $phase"
    }

    set power [parse_power [section $text power]]
    dict set power phase_activity $phase
    dict set power annotated_pins $annotated
    return $power
}

# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------
proc logic_power::check_bits {bits length} {
    if {![string is integer -strict $length] || $length < 1 || $length > 4095} {
        error "LEN must be 1 to 4095, got '$length'"
    }
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} {
            error "bitstream holds '$bit'"
        }
    }
    if {[llength $bits] < 2 * $length} {
        error "[llength $bits] bits are fewer than the 2 LEN = [expr {2 * $length}] of a window"
    }
}

proc logic_power::estimate {flow_dir liberty bits length work_dir} {
    variable root
    variable design
    variable period_ns
    variable bench

    check_bits $bits $length
    set results [file join $flow_dir results ihp-sg13g2 $design base]
    set netlist [file join $results 6_final.v]
    set spef    [file join $results 6_final.spef]
    set sdc     [file join $root flow constraint.sdc]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set netlist_text [read_text $netlist "routed netlist"]
    read_text $spef "SPEF"
    read_text $liberty "Liberty"
    set model_files [list [file join $models sg13g2_stdcell.v] [file join $models sg13g2_udp.v]]
    set model_text [read_text [lindex $model_files 0] "cell models"]

    file mkdir $work_dir
    set work [file normalize $work_dir]
    write_text [file join $work bits.txt] "[join $bits \n]\n"
    write_text [file join $work testbench.sv] [testbench [llength $bits] $length]
    set sources [list [file join $work testbench.sv] $netlist {*}$model_files]
    set stand_ins [stand_ins $netlist_text $model_text]
    if {$stand_ins ne ""} {
        write_text [file join $work stand_ins.v] $stand_ins
        lappend sources [file join $work stand_ins.v]
    }

    # The kit's models carry 'ifnone' edge paths that Icarus declines with a
    # warning. Their delays are zero, so nothing is lost.
    set image [file join $work testbench.vvp]
    run [tool iverilog] -g2012 -s $bench -o $image {*}$sources
    set here [pwd]
    cd $work
    set status [catch {run [tool vvp] -n $image} output]
    cd $here
    if {$status} {
        error $output
    }
    set simulation [parse_result $output]
    set window_ns [expr {2 * $length * 4 * $period_ns}]
    if {[dict get $simulation end_ns] - [dict get $simulation start_ns] != $window_ns} {
        error "the dump spans [expr {[dict get $simulation end_ns] - [dict get $simulation start_ns]}] ns, not $window_ns"
    }

    set script [file join $work power.tcl]
    write_text $script [sta_script $liberty $netlist $spef $sdc [file join $work activity.vcd]]
    set report [run [tool sta] -no_init -exit $script]
    write_text [file join $work power.log] $report
    set power [parse_report $report]

    set expected [expr {1e9 / (2.0 * $period_ns)}]
    if {abs([dict get $power phase_activity] / $expected - 1) > 0.01} {
        error "PHASE_N\[0\] reads [dict get $power phase_activity] transitions/s against $expected"
    }

    set window [lrange $bits end-[expr {2 * $length - 1}] end]
    set ones [tcl::mathop::+ {*}$window]
    set changes 0
    for {set i 1} {$i < [llength $window]} {incr i} {
        incr changes [expr {[lindex $window $i] != [lindex $window $i-1]}]
    }
    return [dict merge $power [dict create \
        activity   "gate-level Icarus simulation of the routed netlist, VCD over the last 2 LEN bitstream cycles" \
        window_us  [expr {$window_ns / 1000.0}] \
        density    [expr {double($ones) / [llength $window]}] \
        changes    $changes \
        dout       [dict get $simulation dout] \
        dvalid     [dict get $simulation dvalid]]]
}
