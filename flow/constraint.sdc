# ============================================================================
# constraint.sdc    clock, ports and exceptions of solidbridge_logic
# ============================================================================

# Port delays count from the built tree's mean clock arrival
source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name CLK -period 500 [get_ports CLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks CLK]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set outside [at_mean_arrival CLK]

# The comparator fires on the CLK rise that starts P3 and its latch has
# settled at least 486 ns before the rise that ends P3, where the delay line
# samples it. It never changes ahead of the rise that fires it.
set_input_delay {*}$outside -max 14 [get_ports DECISION]
set_input_delay {*}$outside -min 0  [get_ports DECISION]

# Every output is a register, used within the CLK period after its edge.
set_output_delay {*}$outside 0 [all_outputs]

# ----------------------------------------------------------------------------
# Exceptions
# ----------------------------------------------------------------------------
# LEN is held static while the converter runs, and a change restarts the window.
set_false_path -from [get_ports {LEN[*]}]

# RST_N is asynchronous to CLK and reaches only the two synchronizer flip-flops.
set_false_path -from [get_ports RST_N]
