# ----------------------------------------------------------------------
# controller.sdc   Controller timing at 10 MS/s
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------
# CK2 and CK2D reach only the sub-ADC and the MDAC, so they are virtual
# here. Edges are the 50% points of the bench clocks.

set period 100.0

create_clock -name ck1  -period $period -waveform {0.0 45.0} [get_ports ck1]
create_clock -name ck2  -period $period -waveform {48.0 97.0}
create_clock -name ck2d -period $period -waveform {51.5 98.0}
set_clock_transition 0.2 [get_clocks ck1]

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------
# The comparators fire on CK2 rise and are allowed 1.0 ns for the latch and
# its SR stage, which leaves the cells 1.5 ns of the 3.5 ns from CK2 to
# CK2D. This is pessimistic. On transistors the stage bench gives
# d_margin_ns = 2.44 at ss_cold, so latch and cells together took 1.06 ns,
# while the routed cells here leave the last unit bit about 1.2 ns ahead of
# CK2D at the slow Liberty corner.

set latch_time 1.0

set_input_delay -clock ck2 -max $latch_time [get_ports {t[*]}]
set_input_delay -clock ck2 -min 0.0         [get_ports {t[*]}]

# Test settings change only between conversions, and reset is released
# while CK1 is low
set_input_delay -clock ck1 0.0              [get_ports {test_en test_sel[*]}]
set_input_delay -clock ck1 -clock_fall 0.0  [get_ports rst_n]

set_input_transition 0.2 [all_inputs]

# ----------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------
# The unit bits must settle 1 ns before CK2D rises and hold until CK2D
# falls, when the MDAC drivers release the DAC switches. The hold check
# therefore runs against the falling edge.

set_output_delay -clock ck2d -max 1.0                       [get_ports {d[*]}]
set_output_delay -clock ck2d -min 0.0 -clock_fall -add_delay [get_ports {d[*]}]

# Code and phase are read with the residue at CK2 fall
set_output_delay -clock ck2 -clock_fall 0.0 [get_ports {code[*] phase}]

set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
