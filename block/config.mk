export DESIGN_NAME = almon_block
export PLATFORM = sky130hd
export DESIGN_NICKNAME = almon_block

export VERILOG_FILES = $(ALMON_ROOT)/block/almon_block.v
export SDC_FILE = $(ALMON_ROOT)/block/constraint.sdc

# almon views, as built
export ADDITIONAL_LEFS = $(wildcard $(ALMON_ROOT)/build/lef/almon__*.lef)
export ADDITIONAL_LIBS = $(ALMON_ROOT)/build/lib/almon__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(wildcard $(ALMON_ROOT)/build/gds/almon__*.gds)

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.5
export OR_SEED = 1
