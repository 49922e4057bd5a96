export DESIGN_NAME = hulrx_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(HULRX_ROOT)/rtl/hulrx_seq.sv
export SDC_FILE = $(HULRX_ROOT)/flow/hulrx_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS lists the slow and fast Liberty that run.sh names
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# fixed die, 40 um of core inside a 5 um ring for the pins
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.3
