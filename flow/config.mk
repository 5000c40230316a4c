# rx_logic on the kit's stock OpenROAD flow, platform asap7 (flow/run.sh sets RTL_DIR, SDC and WORK_HOME).
export PLATFORM            = asap7
export DESIGN_NAME         = rx_logic
export DESIGN_NICKNAME     = rx_logic

export SYNTH_HDL_FRONTEND  = slang
export VERILOG_FILES       = $(addprefix $(RTL_DIR)/,dabrel_pkg.sv rx_capture.sv mm_pd.sv cdr_filter.sv pi_decode.sv \
                             dlev_adapt.sv offset_cal.sv boost_search.sv prbs_gen.sv prbs_check.sv train_seq.sv \
                             regs.sv rx_logic.sv)
export SDC_FILE            = $(DABREL_SDC)

# Adders left to Yosys and ABC: the platform's adder map makes every adder a ripple of full-adder cells, which
# misses the word cycle in boost_search, train_seq and dlev_adapt (doc/notes.md)
export ADDER_MAP_FILE      =

# synthesis at the slow corner; timing repaired and reported at slow and fast
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION    = 25
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 2
export PLACE_DENSITY       = 0.45

# repair margins
export HOLD_SLACK_MARGIN   = 10
export SETUP_SLACK_MARGIN  = 40
export TNS_END_PERCENT     = 100
export SKIP_LAST_GASP      = 0

# post-tree repair from the project's SDC at both corners (signoff help closing)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL        = $(FLOW_DIR)/post_cts.tcl
export POST_FLOORPLAN_TCL  = $(FLOW_DIR)/floorplan_checks.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_checks.tcl
