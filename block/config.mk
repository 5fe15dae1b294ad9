# ORFS configuration of the read-port slice; paths are from the project's root
PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = read_port_central
export DESIGN_NICKNAME = read_port_central
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT)/block/read_port_central.v
export SDC_FILE = $(PROJECT)/block/constraint.sdc

# the library's views, as a user of the cells gives them
export ADDITIONAL_LEFS = $(PROJECT)/lef/frond_keeper_site.lef $(sort $(wildcard $(PROJECT)/lef/frond_keeper__*.lef))
export ADDITIONAL_GDS = $(sort $(wildcard $(PROJECT)/build/gds/frond_keeper__*.gds))
export ADDITIONAL_LIBS = $(PROJECT)/lib/frond_keeper__tt_025C_1v80.lib
export PRE_PDN_TCL = $(PROJECT)/flow/pre_pdn.tcl
export POST_PDN_TCL = $(PROJECT)/flow/post_pdn.tcl

export CORE_UTILIZATION = 50
export OR_SEED = 1
