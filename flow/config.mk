# ----------------------------------------------------------------------------
# config.mk: stock ORFS flow for the start-up sequencer
# ----------------------------------------------------------------------------

export DESIGN_NAME     = bawosc_seq
export DESIGN_NICKNAME = bawosc_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/bawosc_seq.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform's power ring wants a core of 100 um or more.
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 20 20 140 140

export CORNERS        = slow fast
export HOLD_SLACK_MARGIN = 0.1
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export OR_SEED = 1
