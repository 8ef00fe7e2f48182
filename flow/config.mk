export DESIGN_NAME = watrail_seq
export DESIGN_NICKNAME = watrail_seq
export PLATFORM = sky130hd

export SEQ_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(SEQ_FLOW_DIR)/../rtl/watrail_seq.sv
export SDC_FILE = $(SEQ_FLOW_DIR)/watrail_seq.sdc

# slow and fast corners for repair, as the project's ss_cold and ff_hot
export SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.5
