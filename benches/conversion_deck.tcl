# ============================================================================
# conversion_deck.tcl    transient deck of one conversion
# ============================================================================

# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------
# The supply ramps with RST_N low, so start-up of the whole chain is part of
# every run. Every signal input reaches the IP through a source resistance and
# with finite edges. The supply has no series resistance, and clock and reset
# edges are 0.2 ns, because with a supply resistance or 2 ns edges ngspice
# stopped sooner with a timestep too small at clock edges after reset.

# ----------------------------------------------------------------------------
# Decimator under d_cosim
# ----------------------------------------------------------------------------
# LEN is tied through the digital bridge. DVALID and DOUT stay digital and
# are written out with eprint, so no bridge back to analog is needed.

proc length_nodes {} {
    set nodes [list]
    for {set bit 11} {$bit >= 0} {incr bit -1} {
        lappend nodes [expr {(($::length >> $bit) & 1) ? "vdd" : "0"}]
    }
    return $nodes
}

proc decimator_outputs {} {
    set outputs [list dvalid_d]
    for {set bit 23} {$bit >= 0} {incr bit -1} { lappend outputs dout_d$bit }
    return $outputs
}

proc decimator_lines {} {
    set digital [list]
    for {set bit 11} {$bit >= 0} {incr bit -1} { lappend digital len_d$bit }
    set half [expr {$::vdd / 2.0}]
    return "
Adigital \[[length_nodes] bs rst_n bsclk\] \[$digital bs_d rst_n_d bsclk_d\] to_digital
.model to_digital adc_bridge(in_low=$half in_high=$half rise_delay=1n fall_delay=1n)
Adecimator \[$digital bs_d rst_n_d bsclk_d\] \[[decimator_outputs]\] decimator_model
.model decimator_model d_cosim simulation=\"ivlng\" sim_args=\[\"$::root/build/rtl/decimator_cosim.vvp\"\]
"
}

proc decimator_control {} {
    return "eprint [decimator_outputs] > $::dir/decimator_events.txt\n"
}

proc swing_echoes {} {
    set lines ""
    foreach name {v1p_high v1p_low v1m_high v1m_low vcm1} {
        append lines "echo \"$name = \$&$name\"\n"
    }
    return $lines
}

proc conversion_deck {code max_step} {
    set vdd $::vdd
    set stop [expr {$::first_valid + 4e-6}]
    set rise [expr {$::reset_release + 0.2e-9}]
    set root $::root
    set text "* one conversion
.include $::header
.include $::netlist
.include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $root/spice/sc_integrator.spice
.include $root/spice/modulator.spice

* supply, clock, reset and bias
Vsupply vdd  0 PWL(0 0 $::ramp $vdd)
Vclock  clkd 0 PULSE(0 $vdd 0 0.2n 0.2n 249.8n 500n)
Rclock  clkd clk 1k
Vreset  rstd 0 PWL(0 0 $::reset_release 0 $rise $vdd)
Rreset  rstd rst_n 1k
Ibias   0 ibias $::ibias
"
    foreach bit {0 1 2} {
        set level [expr {(($code >> $bit) & 1) ? $vdd : 0}]
        append text "Vtrim$bit trimd$bit 0 $level\nRtrim$bit trimd$bit trim$bit 1k\n"
    }
    append text "
Xmod vdd 0 clk rst_n ibias trim0 trim1 trim2 bs bsclk v1p v1m v2 modulator
Cbs    bs    0 10f
Cbsclk bsclk 0 10f
[decimator_lines]
.save v(v1p) v(v1m) v(xmod.vcm1) i(vsupply) v(bs) v(bsclk) v(rst_n)
.tran 10n $stop 0 $max_step

.control
run
rusage totiter traniter tranpoints totanalysis
meas tran v1p_high max v(v1p) from=$::reset_release to=$::first_valid
meas tran v1p_low  min v(v1p) from=$::reset_release to=$::first_valid
meas tran v1m_high max v(v1m) from=$::reset_release to=$::first_valid
meas tran v1m_low  min v(v1m) from=$::reset_release to=$::first_valid
meas tran vcm1     avg v(xmod.vcm1) from=$::reset_release to=$::first_valid
let supply_current = -i(vsupply)
wrdata $::dir/supply.txt supply_current
[decimator_control]
[swing_echoes]quit
.endc
.end
"
    return $text
}
