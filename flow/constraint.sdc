# ============================================================================
# constraint.sdc  clocks, ports and derate of rect_cal
# ============================================================================

set period 73.75
set high   [expr {$period / 4.0}]
set half   [expr {$period / 2.0}]

# ---------------------------------------------------------------------------
# Gate clocks
# ---------------------------------------------------------------------------

# The gates pulse for 14 to 17 ns in the rect runs; a quarter period is
# allowed. Both gates follow the one carrier, GATE_B half a period after
# GATE_A, and rect_cal relies on it: the votes read GATE_B's samples at
# GATE_A's edges and lead_b reads seen_a at GATE_B's edge. The two clocks
# are therefore related, and the paths between them are timed with 2 ns
# of phase error allowed, against a few tenths of a nanosecond in the rect
# runs.
create_clock -name gate_a -period $period -waveform [list 0 $high] [get_ports GATE_A]
create_clock -name gate_b -period $period -waveform [list $half [expr {$half + $high}]] \
  [get_ports GATE_B]

set_clock_uncertainty -from [get_clocks gate_a] -to [get_clocks gate_b] 2.0
set_clock_uncertainty -from [get_clocks gate_b] -to [get_clocks gate_a] 2.0

# ---------------------------------------------------------------------------
# Sign inputs
# ---------------------------------------------------------------------------

# Each sign is taken as set 1 ns ahead of every edge of its own gate and
# held 1 ns past it, so that the checks keep the logic's own sampling
# instant within a nanosecond of the one aligned at the pins. The rising
# reference covers the falling sample, the falling reference the rising one.
foreach {sign clock} {SIGN_A gate_a SIGN_B gate_b} {
  set_input_delay -clock $clock -max [expr {$high - 1.0}] [get_ports $sign]
  set_input_delay -clock $clock -min 1.0 [get_ports $sign]
  set_input_delay -clock $clock -clock_fall -add_delay -max [expr {$period - $high - 1.0}] \
    [get_ports $sign]
  set_input_delay -clock $clock -clock_fall -add_delay -min 1.0 [get_ports $sign]
}

# ---------------------------------------------------------------------------
# Asynchronous controls
# ---------------------------------------------------------------------------

# PD, RST_N and RECAL only set and clear registers without a clock. A
# release that meets a gate edge falls in the wait, where each freed
# register either keeps its reset value or takes that edge as the first.
set_false_path -from [get_ports {PD RST_N RECAL}]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

# The codes and CAL_BUSY reach the level shifters through 2 kOhm, and the
# votes of each bit wait two settle cycles for them. Half a period is given.
set_output_delay -clock gate_a -max $half [get_ports {CODE_ON_A[*] CODE_OFF_A[*] CODE_ON_B[*] CODE_OFF_B[*] CAL_BUSY}]
set_output_delay -clock gate_a -min 0.0 [get_ports {CODE_ON_A[*] CODE_OFF_A[*] CODE_ON_B[*] CODE_OFF_B[*] CAL_BUSY}]
set_load 0.01 [all_outputs]

# The rect runs show 10 to 90% edges of 0.2 to 0.7 ns on the gates
set_input_transition 1.0 [all_inputs]

# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late 1.05
