# ============================================================================
# config.mk                Flow settings of the mixer logic on sky130hd
# ============================================================================
export DESIGN_NAME     = gadmora_mixer
export DESIGN_NICKNAME = gadmora_mixer
export PLATFORM        = sky130hd

export VERILOG_FILES = $(GADMORA_ROOT)/rtl/gadmora_mixer.sv
export SDC_FILE      = $(GADMORA_ROOT)/flow/constraint.sdc

# room for the power straps of the platform's grid
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

export PLACE_DENSITY = 0.30

# the flow's own corners; run.sh times the routed result at both
export CORNERS        = slow fast
export SLOW_LIB_FILES ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
