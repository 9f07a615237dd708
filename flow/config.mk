# ------------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the sinc3 decimator
# ------------------------------------------------------------------------------

export DESIGN_NAME       = sinc3_decimator
export DESIGN_NICKNAME   = sinc3_decimator
export PLATFORM          = sky130hd

export VERILOG_FILES     = $(DECIMATOR_ROOT)/rtl/sinc3_decimator.sv
export SDC_FILE          = $(DECIMATOR_ROOT)/flow/sinc3_decimator.sdc

# ---- Floorplan ----------------------------------------------------------------
export CORE_UTILIZATION  = 35
export PLACE_DENSITY     = 0.55

# ---- Timing corners -----------------------------------------------------------
# Without CORNERS the stock flow times and repairs the typical corner only.
# Both extremes are loaded, so hold is repaired at the fast corner too.
SC_HD_LIB                = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
