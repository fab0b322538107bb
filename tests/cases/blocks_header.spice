* ============================================================================
* blocks_header.spice    corner header of the block test circuit
* ============================================================================
.option seed=1
.temp 27
.param vdd=1.2
.param rsh_rhigh=1360
