export DESIGN_NAME = couvra_correction
export DESIGN_NICKNAME = couvra_correction
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(COUVRA_ROOT)/rtl/couvra_correction.sv
export SDC_FILE = $(COUVRA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40

# the flow repairs the corner it times, so both liberty corners are loaded
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the kit's liberty allows a fanout of 8, which binds the clock tree's leaves and root too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decaps placed as fillers after detailed routing are not clean, so the fillers are plain ones
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# two threads, because the flow runs beside the converter's benches
export NUM_CORES = 2
