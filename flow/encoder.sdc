# ---------------------------------------------------------------------------
# encoder.sdc  timing constraints of the encoder at 300 MS/s
# ---------------------------------------------------------------------------
# Every delay counts from CLKD's edge at the clk pin: the clock buffer drives
# CLKD and the comparators' CLKI from the same first stage, CLKI two inverters
# later, so the thermometer word is launched a few tens of ps after CLKD rises.
# Read by the flow at synthesis and by flow/sta.tcl on the routed encoder.

set period 3.333

# ---- clock -------------------------------------------------------------------------
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]

# CLKD's last stage is an n 1 um / p 2.2 um inverter, about an inv_2.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports clk]

# 50 ps of jitter on every check. The half-cycle checks (therm to the
# falling-edge register, falling to rising register) also carry the clock's
# duty-cycle error: 100 ps more, 3 % of the period, for the source and the
# two inverters of the CLKD branch.
set_clock_uncertainty -setup 0.05 [get_clocks clk]
set_clock_uncertainty -setup 0.15 -rise_from [get_clocks clk] -fall_to [get_clocks clk]
set_clock_uncertainty -setup 0.15 -fall_from [get_clocks clk] -rise_to [get_clocks clk]

# ---- derate ------------------------------------------------------------------------
# 5 % on every cell and net delay, data and clock, early and late: on-chip
# variation that the slow and fast Liberty do not hold.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- thermometer word --------------------------------------------------------------
# Each bit is the output of a NAND set-reset latch (p 1 um, stacked n 2 um),
# about a nand2_1, behind a short wire.
set therm [get_ports {therm[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y $therm

# Latest: CLKI follows CLKD by two inverters (under 50 ps), the StrongARM
# resolves 1 mV in under 530 ps at its slowest crossed corner and the latch
# sets in about 100 ps: 1.0 ns after the rising edge, 0.67 ns before the
# falling edge that captures the word. A decision still open then is a
# metastable bit, which the majority correction covers.
set_input_delay -max 1.0 -clock clk $therm

# Earliest: the latch holds through the StrongARM's precharge and changes only
# on the next decision, at least 100 ps after the next rising edge.
set_input_delay -min 0.1 -clock clk $therm

# ---- reset ------------------------------------------------------------------------
# rst_n is asynchronous: the converter's power-on reset, unrelated to CLKD.
# Every register reloads from the word each cycle and none holds state, so a
# release seen on different edges at different registers spoils only the
# codes inside the 2.5-cycle latency after release, which are not valid yet.
# The bound keeps the reset net's spread within one period; no hold check.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ---- code --------------------------------------------------------------------------
# D[3:0] is read by a register on CLKD's rising edge in the receiver's logic:
# 1.0 ns for its wire and setup, and no hold demand beyond zero.
set code [get_ports {code[*]}]
set_output_delay -max 1.0 -clock clk $code
set_output_delay -min 0.0 -clock clk $code
set_load 0.010 $code
