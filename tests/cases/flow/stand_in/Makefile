# ============================================================================
# Makefile  stand-in flow for the tests of sequencer_flow.py
# ============================================================================

CASES   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
REPORTS := $(WORK_HOME)/reports/ihp-sg13g2/sequencer/base
LOGS    := $(WORK_HOME)/logs/ihp-sg13g2/sequencer/base

# STAND_IN picks the outcome
run: $(STAND_IN)

finished:
	mkdir -p $(REPORTS) $(LOGS)
	cp $(CASES)/slow.rpt      $(REPORTS)/6_finish_slow.rpt
	cp $(CASES)/fast.rpt      $(REPORTS)/6_finish_fast.rpt
	cp $(CASES)/drc_clean.rpt $(REPORTS)/5_route_drc.rpt
	cp $(CASES)/6_report.json $(CASES)/5_2_route.json $(LOGS)/

silent:
	@true

fails:
	@echo "[ERROR GRT-0116] Global routing finished with congestion."
	@exit 2

hangs:
	sleep 60
