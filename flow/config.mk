# gadring_ctrl through the kit's stock OpenROAD flow (ORFS, sg13g2 platform); flow/run.tcl runs it.
export DESIGN_NAME     = gadring_ctrl
export DESIGN_NICKNAME = gadring_ctrl
export PLATFORM        = ihp-sg13g2

export SYNTH_HDL_FRONTEND   = slang
export VERILOG_FILES        = $(sort $(wildcard $(GADRING_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(GADRING_ROOT)/rtl
export SDC_FILE             = $(GADRING_ROOT)/flow/constraint.sdc
# ABC maps for area against clk's period: with t_clk's 4 ns it sized the correction, a 1000 ns
# path, for over 10 min; the counters' short paths are repaired after placement
export ABC_CLOCK_PERIOD_IN_PS = 1000000
export ABC_AREA = 1
# yosys' own adders in place of the platform's Kogge-Stone map (lcu_kogge_stone.v): with that map,
# synth's generic ABC pass ran past 5 min on the correction, and without the pass the netlist held
# 16,528 cells; with yosys' adders, 11,427 cells in 52 s. The variable replaces the map only when
# set: -nordff bears on memories alone, and gadring_ctrl has none.
export SYNTH_OPERATIONS_ARGS = -nordff -booth

# repair at both corners, with a hold margin
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# clock tree: Liberty's fanout limit of 8; buffers of drive 4 and 8 (left to itself, CTS builds
# every tree of drive-16 buffers, 45 um2 each, for clusters of at most 8 flops)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_4 sg13g2_buf_8

# the cells' grid: tracks at 0.48 / 0.42 and a lighter layer adjustment
export MAKE_TRACKS   = $(GADRING_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(GADRING_ROOT)/flow/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
