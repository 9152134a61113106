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
DAC_CONFIG := signoff/wl_dac.toml
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT := build/layout/wl_dac.gds
JOBS ?= $(shell nproc)
NOMINAL_WEIGHTS := 7288 4049 2249 1250 694 386 214 119 66 37 20 11
NOMINAL_OFFSET := 0

.PHONY: all build converter test signoff review crossings mismatch-spread offset-spread range-spread cosim model lint synth layout \
        layout-png lone-unit \
        datasheet-plots logic-reset logic-flow logic-power clean FORCE

all: build

# rtl checks, the drawn array, the model and one library built from source with radix-1.8 weights
build: lint synth layout model
	$(MAKE) cosim COSIM_DIR=build/cosim WEIGHTS="$(NOMINAL_WEIGHTS)" OFFSET=$(NOMINAL_OFFSET)

converter: layout
	signoff sim $(CONFIG) converter --corner typical --samples 0 --out build/converter

test: build
	python3 -m pytest -q tests
	$(MAKE) signoff

signoff:
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' | sed 's/^/  /'
	signoff run $(DAC_CONFIG) -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)

# design-review runs that CI does not repeat, at the three corners
review: layout
	for corner in typical slow_cold fast_hot; do \
	    signoff sim $(CONFIG) dac_steps join_charge --corner $$corner --out build/review/$$corner -j $(JOBS) || exit 1; \
	done

# shortest bench of each block at the crossings of the supply, temperature and process ranges
# The converter runs at one crossing only, fast_hot on the low supply, where the sampler's
# on-resistance and the DAC range are tightest, and the stress bench at slow_cold on the high
# supply, where the sampler's devices took the most.
REVIEW_CONFIG := benches/review.toml
REVIEW_JOBS ?= 3
slow_cold_1v98 := --corner slow_cold --at vdd=1.98
fast_hot_1v62 := --corner fast_hot --at vdd=1.62
ss_passives_low := --corner ss_passives_low
ff_passives_high := --corner ff_passives_high
CROSSINGS := slow_cold_1v98 fast_hot_1v62 ss_passives_low ff_passives_high
CROSSING_BENCHES := comparator comparator_noise sampler dac_steps join_charge
CROSSING_RUNS := build/crossings/fast_hot_1v62/converter.status build/crossings/slow_cold_1v98/stress.status \
                 $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(crossing)/$(bench).status))

crossings: layout
	rm -f $(CROSSING_RUNS)
	$(MAKE) -j $(REVIEW_JOBS) $(CROSSING_RUNS)
	@for status in $(CROSSING_RUNS); do \
	    run=$${status%.status}; \
	    echo "$${run#build/crossings/}: signoff exit status $$(cat $$status)"; \
	    sed 's/^/    /' $$run.log; \
	done > build/crossings/summary.txt
	@cat build/crossings/summary.txt
	@failed=0; for status in $(CROSSING_RUNS); do \
	    [ "$$(cat $$status)" = 0 ] || { echo "not passed: $${status%.status}"; failed=1; }; \
	done; exit $$failed

# the status is kept rather than returned, so that one failed run leaves the others running
build/crossings/%.status:
	@mkdir -p $(@D)
	signoff sim $(REVIEW_CONFIG) $(*F) $($(*D)) --samples 0 -j 1 --out build/crossings/$* > build/crossings/$*.log 2>&1; \
	    echo $$? > $@

# converter at typical on fixed mismatch seeds, one line a seed
SPREAD_SAMPLES ?= 10

mismatch-spread: layout
	signoff sim $(CONFIG) converter --corner typical --samples $(SPREAD_SAMPLES) -j $(REVIEW_JOBS) \
	    --out build/mismatch-spread > build/mismatch-spread.log 2>&1; echo $$? > build/mismatch-spread.status
	@cat build/mismatch-spread.log
	python3 -m wacon.spread samples build/mismatch-spread/spec/converter | tee build/mismatch-spread/spread.txt
	@[ "$$(cat build/mismatch-spread.status)" = 0 ]

# offset of the first decision over fixed mismatch seeds, outside CI
OFFSET_OUT ?= build/offset-spread
OFFSET_SAMPLES ?= 30

offset-spread: layout
	signoff sim $(REVIEW_CONFIG) offset --corner slow_cold,fast_hot \
	    --samples $(OFFSET_SAMPLES) -j $(REVIEW_JOBS) --out $(OFFSET_OUT)
	python3 -m wacon.spread corners $(OFFSET_OUT) offset offset_mv --corners slow_cold fast_hot \
	    --samples $(OFFSET_SAMPLES) > $(OFFSET_OUT)/spread.part
	mv $(OFFSET_OUT)/spread.part $(OFFSET_OUT)/spread.md
	cat $(OFFSET_OUT)/spread.md

# DAC range of the core over fixed mismatch seeds at fast_hot, where the span is shortest
RANGE_OUT ?= build/range-spread
RANGE_SAMPLES ?= 30

range-spread: layout
	signoff sim $(CONFIG) ladder_range --corner fast_hot --samples $(RANGE_SAMPLES) -j $(REVIEW_JOBS) \
	    --out $(RANGE_OUT) > $(RANGE_OUT).log 2>&1; echo $$? > $(RANGE_OUT).status
	python3 -m wacon.spread corners $(RANGE_OUT) ladder_range dac_range_v --corners fast_hot \
	    --samples $(RANGE_SAMPLES) --unit V --floor 1.112 > $(RANGE_OUT)/spread.md; \
	    status=$$?; cat $(RANGE_OUT)/spread.md; exit $$status
	@[ "$$(cat $(RANGE_OUT).status)" = 0 ]


# control logic: reset test, flow to a routed layout, and power from a VCD
LOGIC_FLOW_OUT := build/logic_flow
LOGIC_RESULTS := $(LOGIC_FLOW_OUT)/spec/logic_flow/typical/orfs/results/sky130hd/wl_sar/base
LOGIC_POWER_DIR := build/logic_power
VCD ?= $(LOGIC_POWER_DIR)/logic_bench.vcd
SCOPE ?= wl_sar_check_tb/converter/logic_core

logic-reset:
	signoff sim $(CONFIG) logic_reset --corner typical --out build/logic_reset

logic-flow:
	signoff sim $(CONFIG) logic_flow --corner typical --out $(LOGIC_FLOW_OUT)

$(LOGIC_RESULTS)/6_final.odb: rtl/wl_sar.sv flow/wl_sar/config.mk flow/wl_sar/constraint.sdc
	$(MAKE) logic-flow

# The routed netlist runs the logic bench, so that every pin of the layout has
# its own activity. From an RTL VCD the timer can annotate only the ports, and
# its own estimate inside the weighted sum is far too high.
$(LOGIC_POWER_DIR)/logic_bench.vcd: $(LOGIC_RESULTS)/6_final.odb tests/logic/wl_sar_check_tb.sv model/wl_adc_model.sv
	python3 -m wacon.logic_bench --folder $(@D) --netlist $(LOGIC_RESULTS)/6_final.v

logic-power: $(VCD) $(LOGIC_RESULTS)/6_final.odb
	python3 -m wacon.logic_power --results $(LOGIC_RESULTS) --vcd $(VCD) --scope $(SCOPE) \
	    --log $(LOGIC_POWER_DIR)/power.log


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

MODEL := model/wl_adc_model_tb.sv model/wl_adc_model.sv rtl/wl_sar.sv

# the benches run the model's program from Verilator, built here once for its sources; Icarus
# compiles the same sources with its warnings on, and runs them in the logic's benches
model: build/model/wl_adc_model.vvp
	python3 -m wacon.model

build/model/wl_adc_model.vvp: $(MODEL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(MODEL)

lint:
	verilator --lint-only -Wall --top-module wl_sar rtl/wl_sar.sv

synth:
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/synth.log -p "read_slang rtl/wl_sar.sv; synth -top wl_sar; check -assert"

layout: $(LAYOUT)

$(LAYOUT): layout/wl_dac.py layout/wl_dac_devices.py
	$(PYTHON_EXE) -m layout.wl_dac $@

# the array's unit and trim extracted alone, against the kit's MIM model
lone-unit:
	$(PYTHON_EXE) -m layout.wl_dac_lone build/lone
	signoff extract layout/wl_dac_lone.toml wl_dac_lone_unit wl_dac_lone_trim
	python3 -m wacon.patch_coupling compare build/extracted/wl_dac_lone_unit.spice build/extracted/wl_dac_lone_trim.spice

# doc/wl_dac_layout.png is made by this target and committed
layout-png:
	$(PYTHON_EXE) -m layout.wl_dac_png doc/wl_dac_layout.png

# doc/transfer_error.png, doc/dnl_inl.png and doc/spectrum.png are made by this target and committed
DATASHEET_RUN := build/datasheet

datasheet-plots: layout
	signoff sim $(CONFIG) model_linearity model_sndr --corner typical --samples 0 -j 2 --out $(DATASHEET_RUN)
	python3 -m wacon.plots $(DATASHEET_RUN)/spec/model_linearity/typical/model \
	    $(DATASHEET_RUN)/spec/model_sndr/typical/model doc

clean:
	rm -rf build
