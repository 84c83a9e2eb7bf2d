# ============================================================================
# Makefile  build, main run and checks of the Guarel macro
# ============================================================================

PYTHON   ?= python3
IVERILOG ?= iverilog
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl modulator test check crossings clean

all: rtl

# -- set-up ------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# -- logic -------------------------------------------------------------------
build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s sequencer_cosim -o $@ $^

rtl: build/rtl/sequencer.vvp

# -- main run ----------------------------------------------------------------
# whole macro on transistors at the typical corner
modulator: setup rtl
	signoff sim signoff/guarel.toml modulator --corner tt

# -- checks ------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest tests -q

check: test rtl
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# -- records outside CI ------------------------------------------------------------
# block benches at the crossings of the supply, temperature and passive ranges
crossings: setup rtl
	signoff run crossings/crossings.toml

clean:
	rm -rf build
