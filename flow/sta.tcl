# ---------------------------------------------------------------------------
# sta.tcl  timing and power of the routed encoder, slow, fast and typical
# ---------------------------------------------------------------------------
# openroad -exit flow/sta.tcl, with ENCODER_ROOT, RESULTS (the flow's results
# folder) and STA_CORNER (slow, fast or tt) set. One corner a session, as
# sign-off times it: the routed database and the flow's extracted SPEF, the
# committed SDC (its 5 % derate included) and that corner's Liberty. Prints
# one section for measure/flow.py; the slack figures are the worst of slow
# and fast, and typical gives the power for the datasheet.

set corner $::env(STA_CORNER)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set libs [dict create \
    slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib \
    fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    tt   $lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib]

read_liberty [dict get $libs $corner]
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(ENCODER_ROOT)/flow/encoder.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# Activity for the power figure: a -1 dBFS sine near Nyquist makes each
# sample nearly the negative of the last, so 2/pi x 0.89 = 0.57 of the 15
# thermometer bits change each cycle: 0.6 toggles a cycle on each bit, taken
# as independent. rst_n stays high.
set_power_activity -input -activity 0.6
set_power_activity -input_ports [get_ports rst_n] -activity 0

puts "== corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_power
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
puts "== end corner $corner"
