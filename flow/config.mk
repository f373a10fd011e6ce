# ---------------------------------------------------------------------------
# config.mk  OpenROAD-flow-scripts configuration of the encoder, sky130hd
# ---------------------------------------------------------------------------
# Read by the stock flow ($FLOW_HOME/Makefile) through DESIGN_CONFIG; flow/run.sh
# sets ENCODER_ROOT, WORK_HOME and the run folder. Plain read_verilog -sv reads
# rtl/encoder.sv (always_ff, logic, the size cast), so the default frontend
# serves and read_slang is not needed.

export DESIGN_NAME   = encoder
export PLATFORM      = sky130hd
export VERILOG_FILES = $(ENCODER_ROOT)/rtl/encoder.sv
export SDC_FILE      = $(ENCODER_ROOT)/flow/encoder.sdc

# ---- corners -------------------------------------------------------------------
# slow: ss, 1.60 V, -40 C. The converter's slow corner (ss, 1.62 V, -40 C); at
# 1.6 V the kit is slower cold than hot (dfrtp_1 clock-to-Q 0.753 ns against
# 0.728 ns at 100 C), so it also bounds -40..85 C.
# fast: ff, 1.95 V, -40 C. The flops' clock-to-Q is shortest there (0.230 ns
# against 0.243 ns at 100 C), which binds hold.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan -------------------------------------------------------------------
# 49 flops and 39 gates after synthesis: a square core at 40 % (61 x 61 um)
# leaves room for the clock tree and the port buffers beside the flops.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60
export IO_CONSTRAINTS    = $(ENCODER_ROOT)/flow/io.tcl

# ---- ports ---------------------------------------------------------------------
# buffer_ports alone picks clkdlybuf4s15_1, a 0.42 ns delay cell at slow, and
# the platform's MATCH_CELL_FOOTPRINT keeps repair from swapping it out.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# ---- repair ------------------------------------------------------------------------
# Hold is repaired to 50 ps beyond zero at both corners, so a routed net
# longer than its estimate still holds.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# ---- run -------------------------------------------------------------------------
export OR_SEED   = 42
export NUM_CORES = 2

# ---- clock tree ------------------------------------------------------------------
# The flow's own choice, clkbuf_16 at the root and the four leaves, took 0.45 of
# the 1.68 mW at tt (report_power); clkbuf_4 takes 0.24 of 1.46 mW, with more
# setup slack at slow. clkbuf_2 skews the leaves: +0.111 ns setup at slow.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4
