export DESIGN_NAME = channel_logic
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(foreach file,wake_seq trim_decoder channel_logic,$(FLOW_DIR)/../rtl/$(file).sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the slowest and fastest of the PDK's Liberty around 1.7 to 1.9 V and -40 to 85 C (ss is slower cold, ff faster hot)
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5
export HOLD_SLACK_MARGIN = 0.1

# without this the flow buffers every port with a delay cell
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# the PDK's ss model of pfet_01v8_hvt at W = 0.42 um, L = 0.5 um leaks 0.6 uA at 85 C where every
# neighbouring size leaks pA, and this delay cell alone uses that size
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1
