# ============================================================================
# Makefile  build, main run and checks of the Guarel macro
# ============================================================================

PYTHON   ?= python3
IVERILOG ?= iverilog
JOBS     ?= 2
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl logic layout pex modulator test check crossings mismatch-settling modulator4-fast overload4-burst sweeps plots mode-plots clean

all: rtl layout pex

# -- set-up ------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# -- logic -------------------------------------------------------------------
build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s sequencer_cosim -o $@ $^

rtl: build/rtl/sequencer.vvp

# Icarus benches of the sequencer, as the logic bench runs them
logic:
	signoff sim signoff/guarel.toml logic

# -- layout ------------------------------------------------------------------
PYTHON_EXE ?= $(PYTHON)

build/gds/ota.gds: layout/ota.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/ota.py $@

layout: build/gds/ota.gds

# Magic's extraction with each finger group merged into one device, which
# the benches simulate in place of one device a finger
build/pex/ota.spice: build/gds/ota.gds scripts/merge_fingers.py circuits/ota.spice
	mkdir -p build/pex
	signoff extract layout/extract.toml ota
	$(PYTHON) scripts/merge_fingers.py build/extracted/ota.spice $@

pex: build/pex/ota.spice

doc/ota_layout.png: layout/plot_ota.py build/gds/ota.gds
	$(PYTHON_EXE) layout/plot_ota.py build/gds/ota.gds $@

# -- main run ----------------------------------------------------------------
# whole macro on transistors at the typical corner
modulator: setup rtl pex
	signoff sim signoff/guarel.toml modulator --corner tt

# -- checks ------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest tests -q

# The tests run beside the sign-off runs, so that CI's wall time is the
# longer of the two; their report follows the runs.
check: setup rtl layout pex
	@mkdir -p build; \
	$(PYTHON) -m pytest tests -q > build/pytest.log 2>&1 & tests=$$!; \
	status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== tests"; \
	wait $$tests || status=1; \
	cat build/pytest.log; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# -- records outside CI ------------------------------------------------------------
# block benches at the crossings of the supply, temperature and passive ranges
crossings: setup rtl
	signoff run crossings/crossings.toml

# integrator settling and the cascode amplifiers' headroom in the 30
# mismatch samples at ss_cold; the tables land in build/records/. Both runs
# are made before a miss of either fails the target.
mismatch-settling: setup rtl pex
	@status=0; \
	signoff sim records/mismatch.toml integrator --samples 30 -j $(JOBS) --out build/records/settling || status=1; \
	signoff sim records/mismatch.toml ota_op --schematic --samples 30 -j $(JOBS) --out build/records/ota_op || status=1; \
	exit $$status

# the fourth-order mode's whole circuit at the fast corners, which CI leaves
# out for its CPU budget; both corners run before a miss fails the target
modulator4-fast: setup rtl pex
	@status=0; \
	for corner in ff_hot ff_cold; do \
		signoff sim signoff/guarel.toml modulator --corner $$corner --at m4=1 --out build/records/modulator4/$$corner || status=1; \
	done; \
	exit $$status

# 64 samples at 0 dBFS after valid and 128 of recovery, fourth-order mode, tt.
# The burst run prints no tone, so the rows of the tone stay unmeasured and
# signoff's status is not the verdict; the target passes on recovered = 1.
BURST_RUN := build/records/overload4/spec/modulator/tt_burst_1.0_m4_1.0

overload4-burst: setup rtl pex
	rm -rf build/records/overload4
	-signoff sim signoff/guarel.toml modulator --corner tt --at m4=1 --at burst=1 --out build/records/overload4
	grep -E "^(recovery_samples|recovered|peak_v1_mv|peak_v2_mv) = " $(BURST_RUN)/post.log
	grep -q "^recovered = 1" $(BURST_RUN)/post.log

# the model's sweeps at each corner, from the block benches of that corner;
# a corner whose sndr row misses still gives its parameters
SWEEP_CORNERS := tt ss_hot ss_cold ff_hot ff_cold
MODEL_RUNS    := build/signoff/guarel.sim.model/spec/model

sweeps: setup rtl pex
	@for corner in $(SWEEP_CORNERS); do \
		rm -rf build/sweeps/$$corner; \
		signoff sim signoff/guarel.toml model --corner $$corner; \
		test -f $(MODEL_RUNS)/$$corner/parameters.json || { echo "no parameters at $$corner"; exit 1; }; \
		mkdir -p build/sweeps/$$corner; \
		cp $(MODEL_RUNS)/$$corner/parameters.json build/sweeps/$$corner/; \
		$(PYTHON) -m model.sweeps build/sweeps/$$corner/parameters.json build/sweeps/$$corner --no-plots || exit 1; \
	done
	$(PYTHON) scripts/sweep_summary.py doc/sweeps.rst --sweeps build/sweeps

# the datasheet's curves, from the sweeps and the last whole sign-off run
plots:
	$(PYTHON) scripts/datasheet_plots.py build/sweeps build/signoff/guarel/spec/values.csv doc/plots

# the fourth-order mode's spectrum and SNDR against level, from the
# cascade parameters of a model4 run at tt
MODEL4_RUN := build/records/model4

mode-plots: setup rtl pex
	rm -rf $(MODEL4_RUN)
	signoff sim signoff/guarel.toml model4 --corner tt --out $(MODEL4_RUN)
	$(PYTHON) scripts/mode_plots.py $(MODEL4_RUN)/spec/model4/tt/parameters4.json doc/plots

clean:
	rm -rf build
