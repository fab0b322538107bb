# ============================================================================
# conversion_deck.tcl    transient deck of one conversion
# ============================================================================

# ----------------------------------------------------------------------------
# Logic under d_cosim
# ----------------------------------------------------------------------------
# Sequencer and decimator share one Icarus instance, because one ngspice
# process holds only one. CLK, RST_N and the latch output are read at VDD/2,
# and each carries the pin capacitance of the cells that the logic replaces:
# two flip-flop clocks, six flip-flop resets and one inverter input. Enables
# and taps leave through dac_bridges with 0.15 ns edges, into the
# transistor-level driver cells only. A dac_bridge's levels are fixed numbers,
# which would stand above VDD during the ramp, so each bridge drives 0 to 1 V
# and a B source scales that by the supply. The caller sets image, the path of
# the logic's Icarus image.

set logic_outputs {
    dout_d23 dout_d22 dout_d21 dout_d20 dout_d19 dout_d18 dout_d17 dout_d16
    dout_d15 dout_d14 dout_d13 dout_d12 dout_d11 dout_d10 dout_d9 dout_d8
    dout_d7 dout_d6 dout_d5 dout_d4 dout_d3 dout_d2 dout_d1 dout_d0
    dvalid_d strobe_d bs_d tapn4_d tapn3_d tapn2_d tapn1_d
    tap4_d tap3_d tap2_d tap1_d evaln_d phasen3_d phasen2_d phasen1_d phasen0_d
}

set driven_inputs {
    phasen0_d e0_n   phasen1_d e1_n   phasen3_d e3_n   evaln_d ev_n
    tap1_d    b1     tap2_d    b2     tap3_d    b3     tap4_d  b4
    tapn1_d   b1b    tapn2_d   b2b    tapn3_d   b3b    tapn4_d b4b
}

# bridged outputs in reset: PHASE_N 1110, EVAL_N 1, TAP 0101, TAP_N 1010
set reset_levels {
    phasen0_d 0  phasen1_d 1  phasen3_d 1  evaln_d 1
    tap1_d    1  tap2_d    0  tap3_d    1  tap4_d  0
    tapn1_d   0  tapn2_d   1  tapn3_d   0  tapn4_d 1
}

# d_cosim sends an output to ngspice only when it differs from the last value
# that it sent, which it keeps in event memory that it never clears. Where
# that memory happens to hold 1 (it depends on the heap's history, so on the
# deck's text and the image's path), an output that is 1 in reset never
# reaches the circuit and stays at 0 until the logic first changes it
# (Design failures, section 1.23). glibc's malloc perturbation fills every
# new and every freed block with a byte that reads as no logic level, so
# every ngspice run of this deck is started in that environment, and the
# benches check the bridged levels at reset release.

set ngspice_environment GLIBC_TUNABLES=glibc.malloc.perturb=165

# Returns an empty string, or the message of a run that failed
proc run_transient {deck log times} {
    set script {ngspice -b "$1" > "$2" 2>&1; status=$?; times > "$3"; exit $status}
    if {[catch {exec env $::ngspice_environment bash -c $script ngspice $deck $log $times} message]} {
        return "ngspice exited with an error: $message"
    }
    return ""
}

# ----------------------------------------------------------------------------
# Numerical settings
# ----------------------------------------------------------------------------
# The chosen set loosens the charge tolerance of the step control, which the
# kit's fF logic nodes otherwise hold to a few ps at every edge; the
# step-control probes keep the comparator's regeneration resolved whatever
# this tolerance is. It allows the event-driven logic 100 iterations with the
# analog solution. The reference set is the one that the chosen set is
# compared with (Conversion runs, section 2).

set option_sets {
    chosen    "reltol=1e-3 chgtol=1e-13 method=gear maxevtiter=100 maxopalter=100"
    reference "reltol=1e-4 method=gear"
}

proc length_nodes {} {
    set nodes [list]
    for {set bit 11} {$bit >= 0} {incr bit -1} {
        lappend nodes [expr {(($::length >> $bit) & 1) ? "vdd" : "0"}]
    }
    return $nodes
}

proc logic_lines {} {
    set length_digital [list]
    for {set bit 11} {$bit >= 0} {incr bit -1} { lappend length_digital len_d$bit }
    set half [expr {$::vdd / 2.0}]
    set digital [dict keys $::driven_inputs]
    set levels [lmap node [dict values $::driven_inputs] {string cat $node _level}]
    set text "
Cpin_clk      clk      0 5.6f
Cpin_rst_n    rst_n    0 30.6f
Cpin_decision decision 0 3.0f
Ain \[[length_nodes] decision rst_n clk\] \[$length_digital decision_d rst_n_d clk_d\] to_digital
.model to_digital adc_bridge(in_low=$half in_high=$half rise_delay=1p fall_delay=1p)
Alogic \[$length_digital decision_d rst_n_d clk_d\]
+ \[[join $::logic_outputs]\] logic_model
.model logic_model d_cosim simulation=\"ivlng\" sim_args=\[\"$::image\"\]
Aout \[$digital\]
+ \[$levels\] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=0.15n t_fall=0.15n)
"
    foreach node [dict values $::driven_inputs] {
        append text [format "B%-6s %-4s 0 V = v(vdd)*v(%s_level)\n" $node $node $node]
    }
    return $text
}

# ----------------------------------------------------------------------------
# Step-control probes
# ----------------------------------------------------------------------------
# The kit's PSP103 comes in as compiled Verilog-A with no voltage limiting, and
# ngspice starts each retry of a rejected step from the last Newton iterate.
# While the StrongARM and its NAND latch regenerate, a step much longer than
# their time constant (tens of ps) has several solutions, Newton wanders
# between them, and once it jumped to hundreds of kV on the latch nodes,
# where the model returns NaN and every retry failed (Design failures,
# section 1.16). The charges of these fF nodes lie far below the charge
# tolerance, so the step control never sees them. Each probe copies one
# differential output through an ideal VCVS onto 300 pF, a state whose
# truncation error the step control does see: the step follows the
# regeneration and nothing else. The latch's set pair moves before the
# latch flips, so it has a probe of its own. The VCVS inputs draw no
# current, so the circuit is the same with and without them.

proc step_probes {} {
    return "
Eprobe_sa    probe_sa    0 xmod.xcmp.xm xmod.xcmp.xp 1
Cprobe_sa    probe_sa    0 300p
Eprobe_latch probe_latch 0 decision xmod.decisionb 1
Cprobe_latch probe_latch 0 300p
Eprobe_set   probe_set   0 xmod.xcmp.setb_m xmod.xcmp.setb_p 1
Cprobe_set   probe_set   0 300p
"
}

proc bridge_events {path} {
    return "eprint [dict keys $::driven_inputs] > $path\n"
}

proc event_control {} {
    set outputs [list dvalid_d]
    for {set bit 23} {$bit >= 0} {incr bit -1} { lappend outputs dout_d$bit }
    return "eprint $outputs > $::dir/decimator_events.txt
eprint clk_d decision_d phasen3_d > $::dir/latch_events.txt
eprint clk_d bs_d strobe_d > $::dir/bitstream_events.txt
[bridge_events $::dir/bridge_events.txt]"
}

# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------
# The supply ramps with RST_N low, so start-up of the whole chain is part of
# every run, and the logic stays in reset until the ramp has ended. Every
# input follows the supply during the ramp, as the pins of a microcontroller
# on the same supply would. Signal inputs come through a source resistance
# with finite edges. The clock has tanh edges of about 0.5 ns, because a PULSE
# puts breakpoints at the falling edge too, and each breakpoint restarts the
# step from a few ps. Vedge has no load: its pulse puts breakpoints at every
# rising edge, so that no step jumps over the edge that the logic and every
# phase follow.

proc supply_ramp {level} {
    return "PWL(0 0 $::ramp $level)"
}

proc transient_deck {code options stop control} {
    set vdd $::vdd
    set rise [expr {$::reset_release + 0.2e-9}]
    set root $::root
    set text "* start-up and conversion
.include $::header
.include $::netlist
.include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $root/spice/sc_integrator.spice
.include $root/spice/modulator.spice
.option $options

* supply, clock, reset and bias
Vsupply vdd  0 [supply_ramp $vdd]
Bclock  clkd 0 V = v(vdd)/2*(1 + tanh(sin(6.283185307*2e6*time)/(6.283185307*2e6*0.5e-9)))
Rclock  clkd clk 1k
Vedge   edge 0 PULSE(0 1 0 0.2n 0.2n 0.1n 500n)
Redge   edge 0 1meg
Vreset  rstd 0 PWL(0 0 $::reset_release 0 $rise $vdd)
Rreset  rstd rst_n 1k
Ibias   0 ibias [supply_ramp $::ibias]
"
    foreach bit {0 1 2} {
        set level [expr {(($code >> $bit) & 1) ? $vdd : 0}]
        append text "Vtrim$bit trimd$bit 0 [supply_ramp $level]\nRtrim$bit trimd$bit trim$bit 1k\n"
    }
    append text "
Xmod vdd 0 rst_n ibias trim0 trim1 trim2 e0_n e1_n e3_n ev_n
+ b1 b2 b3 b4 b1b b2b b3b b4b decision v1p v1m v2 modulator
[logic_lines]
[step_probes]
.save v(v1p) v(v1m) v(xmod.vcm1) v(decision) i(vsupply)
.tran 10n $stop 0 100n

.control
set num_threads=1
set xtrtol=7
run
rusage traniter tranpoints
${control}quit
.endc
.end
"
    return $text
}

# V1 extremes and VCM1 from reset release to the end of the window
proc swing_measures {stop} {
    set lines ""
    foreach {name kind node} {
        v1p_high  max v(v1p)
        v1p_low   min v(v1p)
        v1m_high  max v(v1m)
        v1m_low   min v(v1m)
        vcm1      avg v(xmod.vcm1)
        vcm1_high max v(xmod.vcm1)
        vcm1_low  min v(xmod.vcm1)
    } {
        append lines "meas tran $name $kind $node from=$::reset_release to=$stop\n"
    }
    foreach name {v1p_high v1p_low v1m_high v1m_low vcm1 vcm1_high vcm1_low} {
        append lines "echo \"$name = \$&$name\"\n"
    }
    return $lines
}

proc conversion_deck {code options} {
    set control "[swing_measures $::first_valid]let supply_current = -i(vsupply)
wrdata $::dir/supply.txt supply_current
set wr_singlescale
wrdata $::dir/waveform.txt v(v1p) v(v1m) v(decision)
unset wr_singlescale
[event_control]"
    return [transient_deck $code $options [expr {$::first_valid + 1e-6}] $control]
}
