# ORFS configuration of the chain block; run through block/run.sh

# set by run.sh
IFFY_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
IFFY_CELLS ?= BSFF_X1 MAJ3_X1 SYNCGEN_X1
IFFY_LEF_DIR ?= $(IFFY_ROOT)/lef
IFFY_GDS_DIR ?= $(IFFY_ROOT)/build/gds
IFFY_LIB_DIR ?= $(IFFY_ROOT)/lib
ifeq ($(IFFY_PLATFORM),)
  $(error IFFY_PLATFORM must name the copy of the ihp-sg13g2 platform)
endif

export DESIGN_NAME = chain
export DESIGN_NICKNAME = chain
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(IFFY_PLATFORM)
export WORK_HOME = $(IFFY_ROOT)/build/block/flow

export VERILOG_FILES = $(IFFY_ROOT)/block/chain.v
export SDC_FILE = $(IFFY_ROOT)/block/chain.sdc

# our row cells
export ADDITIONAL_LEFS = $(foreach cell,$(IFFY_CELLS),$(IFFY_LEF_DIR)/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(IFFY_CELLS),$(IFFY_GDS_DIR)/$(cell).gds)
export ADDITIONAL_LIBS = $(IFFY_LIB_DIR)/iffy_typ.lib
export ADDITIONAL_TYP_LIBS = $(IFFY_LIB_DIR)/iffy_typ.lib
export ADDITIONAL_SLOW_LIBS = $(IFFY_LIB_DIR)/iffy_slow.lib
export CDL_FILE = $(IFFY_PLATFORM)/cdl/iffy_chain.cdl

# The resizer must leave our gates where the netlist puts them. The flops are left out, because
# CTS must rewire their clock pins, and the resizer has no other cell of their function to swap in.
# The SYNC nets are kept free of buffers, because a buffer there moves T1 and T2 where STA cannot see it.
export IFFY_DONT_TOUCH = MAJ3_X1 SYNCGEN_X1
export IFFY_DONT_TOUCH_NETS = SYNCGEN_X1/SYNCA SYNCGEN_X1/SYNCB
export PRE_FLOORPLAN_TCL = $(IFFY_ROOT)/block/dont_touch.tcl

# SYNCGEN_X1 sits out CTS and then joins the clock leaf with the most of these flops
export IFFY_LEAF_FLOPS = BSFF_X1
export PRE_CTS_TCL = $(IFFY_ROOT)/block/clock_park.tcl
export POST_CTS_TCL = $(IFFY_ROOT)/block/clock_leaf.tcl

# floorplan
# The kit's power ring needs a core of at least 100 um, 20 um inside the die.
# The core corners sit on the site and row grid (0.48 x 3.78 um).
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20.16 22.68 129.6 128.52
export PLACE_DENSITY = 0.55

# Decap cells are left out because they break rule M1.b in the kit's DRC.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# timing repair
export HOLD_SLACK_MARGIN = 0.05
export GPL_TIMING_DRIVEN = 0

# run
export NUM_CORES ?= $(shell nproc)
export OR_SEED = 42
