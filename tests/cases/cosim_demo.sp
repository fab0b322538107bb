* ============================================================================
* cosim_demo.sp    whole logic under d_cosim with a testbench decision
* ============================================================================
* Run from the project root after make rtl. Three ones in every four
* decisions at LEN 16 give 192 of a full scale of 256. RST_N rises at 10.2 us,
* the next CLK rising edge is at 10.5 us, and the first DVALID follows
* 4 x 64 clock periods later, at 138.5 us.

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Decision edges fall on odd microseconds, halfway between shift edges.
Vhigh      high         0  1.2
Vclk       clk_src      0  PULSE(0 1.2 1u 5n 5n 245n 500n)
Rclk       clk_src      clk  1k
Vrst       rst_src      0  PWL(0 0 10.2u 0 10.205u 1.2)
Rrst       rst_src      rst_n  1k
Vdecision  decision_src 0  PULSE(0 1.2 1u 5n 5n 5.995u 8u)
Rdecision  decision_src decision  1k

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* LEN = 16, most significant bit first
ain [0 0 0 0 0 0 0 high 0 0 0 0 decision rst_n clk]
+   [len11 len10 len9 len8 len7 len6 len5 len4 len3 len2 len1 len0 decision_d rst_n_d clk_d] to_digital
.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n)

alogic [len11 len10 len9 len8 len7 len6 len5 len4 len3 len2 len1 len0 decision_d rst_n_d clk_d]
+      [q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+       dvalid_d strobe_d bs_d tap_n4 tap_n3 tap_n2 tap_n1 tap4 tap3 tap2 tap1
+       eval_n_d phase_n3 phase_n2 phase_n1 phase_n0]
+      logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["build/rtl/logic_cosim.vvp"]

aout [dvalid_d bs_d q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+    [dvalid bs d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=1n t_fall=1n)

.control
set num_threads=1
tran 10n 150u

* ----------------------------------------------------------------------------
* First result
* ----------------------------------------------------------------------------
let first_valid = -1
meas tran first_valid when v(dvalid)=0.6 rise=1
if first_valid < 0
  echo "error: no DVALID"
  quit 1
end
let sample_at = first_valid + 100n
set sample_at = "$&sample_at"

let dout_first = 0
let bit = 0
while bit < 24
  let level = -1
  meas tran level find v(d$&bit) at=$sample_at
  if level < 0
    echo "error: DOUT bit $&bit not read"
    quit 1
  end
  let dout_first = dout_first + (level gt 0.6)*2^bit
  let bit = bit + 1
end

let first_valid_us = first_valid*1e6
echo "first_valid_us = $&first_valid_us"
echo "dout_first = $&dout_first"
quit 0
.endc

.end
