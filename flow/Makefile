# The stock OpenROAD flow (ORFS, $FLOW_HOME) on rx_digital, out of tree: the design is flow/config.mk,
# the work folder WORK_HOME (default build/flow); nothing is written under $FLOW_HOME.
#   make -f flow/Makefile                 synthesis to detailed routing, fill and the flow's final report
#   make -f flow/Makefile STAGE           any ORFS target (synth, floorplan, place, cts, route, clean_all ...)
#   NUM_CORES=N                           the flow's threads (default 2; ORFS would take every core)
# benches/flow.sh runs it in its own folder and reads the timing with one corner loaded at a time.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
WORK_HOME ?= $(FLOW_DIR)/../build/flow
override WORK_HOME := $(abspath $(WORK_HOME))
NUM_CORES ?= 2

ifeq ($(FLOW_HOME),)
  $(error FLOW_HOME is unset: it names the installed OpenROAD flow scripts)
endif

ORFS = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(FLOW_DIR)/config.mk \
       WORK_HOME=$(WORK_HOME) NUM_CORES=$(NUM_CORES)
LOG_DIR = $(WORK_HOME)/logs/ihp-sg13g2/rx_digital/base

.PHONY: report
report:
	$(ORFS) $(LOG_DIR)/6_report.log

%:
	$(ORFS) $@
