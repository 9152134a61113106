COSIM_DIR ?= build/cosim

# The stock Verilator shim of d_cosim drops sim_args, so the weights and
# offset are Verilator parameters and every set is its own build. WEIGHTS
# holds twelve integers of Q10.4 steps, decision 1 first, and OFFSET one
# signed integer, for example
#   make cosim WEIGHTS="8200 4401 2362 1268 681 366 196 105 57 30 16 9" OFFSET=-40
# Verilator stops at elaboration when any of them is missing.
WEIGHTS ?=
OFFSET ?=

RTL := rtl/wl_sar_cosim.sv rtl/wl_sar.sv
PARAMS := $(foreach j,$(shell seq $(words $(WEIGHTS))),-GWEIGHT$(j)=$(word $(j),$(WEIGHTS))) \
          $(if $(OFFSET),-GOFFSET=$(OFFSET))

CONFIG := signoff/wacon_ladder.toml
JOBS ?= $(shell nproc)
NOMINAL_WEIGHTS := 7288 4049 2249 1250 694 386 214 119 66 37 20 11
NOMINAL_OFFSET := 0

.PHONY: all build converter test signoff review offset-spread cosim lint synth clean FORCE

all: build

# rtl checks and one library built from source with radix-1.8 weights
build: lint synth
	$(MAKE) cosim COSIM_DIR=build/cosim WEIGHTS="$(NOMINAL_WEIGHTS)" OFFSET=$(NOMINAL_OFFSET)

converter:
	signoff sim $(CONFIG) converter --corner typical --samples 0 --out build/converter

test: build
	python3 -m pytest -q tests
	$(MAKE) signoff

signoff:
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' | sed 's/^/  /'
	signoff run $(CONFIG) -j $(JOBS)

# design-review runs that CI does not repeat, at the three corners
review:
	for corner in typical slow_cold fast_hot; do \
	    signoff sim $(CONFIG) dac_steps join_charge --corner $$corner --out build/review/$$corner -j $(JOBS) || exit 1; \
	done

# offset of the first decision over fixed mismatch seeds, outside CI
SPREAD_OUT ?= build/offset-spread
SPREAD_SAMPLES ?= 30
SPREAD_JOBS ?= 3

offset-spread:
	signoff sim benches/review.toml offset --corner slow_cold,fast_hot \
	    --samples $(SPREAD_SAMPLES) -j $(SPREAD_JOBS) --out $(SPREAD_OUT)
	python3 -m wacon.spread $(SPREAD_OUT) offset offset_mv --corners slow_cold fast_hot \
	    --samples $(SPREAD_SAMPLES) > $(SPREAD_OUT)/spread.part
	mv $(SPREAD_OUT)/spread.part $(SPREAD_OUT)/spread.md
	cat $(SPREAD_OUT)/spread.md


cosim: $(COSIM_DIR)/wl_sar_cosim.so

# vlnggen names its output after a .v source and falls back to ".so" here
$(COSIM_DIR)/wl_sar_cosim.so: $(RTL) $(COSIM_DIR)/params
	rm -rf $(@D)/obj
	mkdir -p $(@D)/obj
	cd $(@D)/obj && ngspice vlnggen -- --top-module wl_sar_cosim --build-jobs 1 \
	    $(PARAMS) $(abspath $(RTL))
	mv $(@D)/obj/.so $@

$(COSIM_DIR)/params: FORCE
	@mkdir -p $(@D)
	@echo '$(PARAMS)' | cmp -s - $@ || echo '$(PARAMS)' > $@

lint:
	verilator --lint-only -Wall --top-module wl_sar rtl/wl_sar.sv

synth:
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/synth.log -p "read_slang rtl/wl_sar.sv; synth -top wl_sar; check -assert"

clean:
	rm -rf build
