# test_seq on sky130hd, read by the stock flow through run.sh
export DESIGN_NAME     = test_seq
export DESIGN_NICKNAME = test_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/test_seq.sv
export SDC_FILE           = $(SEQ_ROOT)/benches/seq_flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast Liberty, both repaired by the flow and named once in run.sh
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_SLOW_LIB)
export FAST_LIB_FILES = $(SEQ_FAST_LIB)
export HOLD_SLACK_MARGIN  = 0.1

# The block is a few dozen cells, so the die is set here rather than grown from a utilisation.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 8 8 62 62
export PLACE_DENSITY = 0.5
