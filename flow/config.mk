# Wake-up sequencer through the stock flow (make flow, pewmod/logic_flow.py)
export PEWMOD_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = pewmod_seq
export DESIGN_NICKNAME = pewmod_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PEWMOD_ROOT)/rtl/pewmod_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PEWMOD_ROOT)/flow/constraint.sdc

# floorplan: the power ring needs a 100 um core, 20 um inside the die
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.30

# slow and fast corners, repaired together
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells: each decap_8 leaks about 2 nA through its gate in power-down.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
