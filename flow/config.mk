# Stock OpenROAD flow (ORFS, $FLOW_HOME) configuration of lavrel_logic on ihp-sg13g2.
# Read by flow/run_flow.py, which sets LAVREL_ROOT (the project's root) and the work folder under build/.
export DESIGN_NAME     = lavrel_logic
export DESIGN_NICKNAME = lavrel_logic
export PLATFORM        = ihp-sg13g2

# Sources: the package first, then every module (one a file); read by yosys-slang.
export VERILOG_FILES = $(LAVREL_ROOT)/rtl/lavrel_pkg.sv \
                       $(filter-out $(LAVREL_ROOT)/rtl/lavrel_pkg.sv,$(sort $(wildcard $(LAVREL_ROOT)/rtl/*.sv)))
export SDC_FILE      = $(LAVREL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# The one PI table, read by $readmemh at elaboration (a path from the project's root in simulation).
export VERILOG_TOP_PARAMS = PI_TABLE "\"$(LAVREL_ROOT)/tables/pi_codes.hex\""

# Floorplan: utilisation 50 % (was 35 %, a die of 853 um a side whose clock tree took 8 to 9 buffers and
# 0.93 to 1.21 ns at slow with maximum RC, docs/failures.md, Logic flow: RC corners); it still leaves
# room for the hold buffers on the 112 inputs (434 at 35 %, 24,000 um^2 of repair buffers in all).
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.65

# Two corners repaired together (the stock flow otherwise repairs one): the platform's slow
# (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, as SLOW_LIB_FILES and FAST_LIB_FILES give them.
export CORNERS = slow fast
# The corners' layer and wire RC for the flow's estimates (maximum RC at slow, minimum at fast):
# LAYER_PARASITICS_FILE is written by flow/run_flow.py into its work folder (see its docstring).
# Hold repair with a margin, so that the sign-off timing with the 5 % derate stays positive. Setup
# repair aims 0.2 ns above zero: with 0.05 the clock tree's repair ended at +0.024 ns, global routing's
# wires left 420 endpoints failing and 17 after its repair (-0.204 ns), and the routed block missed by
# 0.069 ns at slow with maximum RC (the flow of a commit of branch stress no longer in the repository,
# the class votes summed at stage 2: docs/failures.md, The logic's flow on the class-vote level loop:
# setup at slow).
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.20
# The setup repair's moves: no buffer insertion (BufferMove), no downsizing, no load splitting. With the
# stock moves, the clock tree's repair put chains of 14 to 17 buf_1 in series on the worst one-cycle
# paths (the loop filter's accumulator, the threshold targets, the level loop's seeds; about 1.4 ns
# each), which the later repairs did not take out: on the RTL of commit 0fc9554 the routed block missed
# setup at slow by 0.196 ns through them. With these moves the same RTL missed by 0.0013 ns
# (docs/failures.md, The flow's setup repair). The flow's variables.yaml names this setting
# SETUP_REPAIR_SEQUENCE; its scripts read SETUP_MOVE_SEQUENCE.
# (The repairs' resizing is also freed from matching cell outlines: flow/run_flow.py, PLATFORM_OVERRIDES.)
export SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap,clone

# ihp-sg13g2: the Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
# Tracks on the cells' grid, and a lighter layer adjustment: routing in a third of the time.
export MAKE_TRACKS   = $(LAVREL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LAVREL_ROOT)/flow/fastroute.tcl

# After global routing: a repair of the limits (fanout, slew, capacitance) that the antenna diodes break.
export POST_GLOBAL_ROUTE_TCL = $(LAVREL_ROOT)/flow/post_grt.tcl

# Fill without decap cells (placed before detailed routing, they are clean).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
