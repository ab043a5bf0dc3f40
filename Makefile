# ==============================================================================
# Makefile : build rules for mikrosar
# ==============================================================================

BUILD_DIR := build
COSIM_DIR := $(BUILD_DIR)/cosim
COSIM_LIB := $(COSIM_DIR)/sar_cosim.so
RTL       := rtl/sar_cosim.sv rtl/sar_sequencer.sv

GDS_DIR   := $(BUILD_DIR)/gds

# The kit where CI also looks for it, unless the machine names another
PDK_ROOT     ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK_ROOT KLAYOUT_PATH

.PHONY: all cosim layout layout-plot plots rules convert test signoff crossings midscale flow clean

all: cosim layout

# ------------------------------------------------------------------ cosim library

# vlnggen names its output after the first *.v argument and ignores *.sv, so
# the wrapper is linked in under a .v name. Verilator reads either as
# SystemVerilog. vlnggen exits 0 even when Verilator fails, so the rule checks
# that the library was written, and that its outputs come in the order that
# the converter's d_cosim instance lists them.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../rtl/sar_cosim.sv $(COSIM_DIR)/sar_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --build-jobs 2 \
	    --top-module sar_cosim sar_cosim.v ../../rtl/sar_sequencer.sv \
	    > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	@test -f $@ || (cat $(COSIM_DIR)/vlnggen.log; echo "no $@ was built"; exit 1)
	@grep VL_DATA $(COSIM_DIR)/sar_cosim_obj_dir/outputs.h | paste -sd ' ' | \
	    grep -qx 'VL_DATA(16,result,10,0) VL_DATA(,drive,21,0)' || \
	    (echo "the cosim outputs are not in the order that cells/mikrosar.sp wires"; rm -f $@; exit 1)

# ------------------------------------------------------------------ layout

# The drawn comparator and its conventional twin, from the kit's PCells in
# KLayout, by one script
layout: $(GDS_DIR)/comparator.gds $(GDS_DIR)/comparator_twin.gds

$(GDS_DIR)/comparator.gds: layout/comparator.py
	rm -f $@
	mkdir -p $(GDS_DIR)
	COMPARATOR_GDS=$@ klayout -zz -r layout/comparator.py
	@test -f $@ || (echo "no $@ was drawn"; exit 1)

$(GDS_DIR)/comparator_twin.gds: layout/comparator.py
	rm -f $@
	mkdir -p $(GDS_DIR)
	COMPARATOR_VARIANT=twin COMPARATOR_GDS=$@ klayout -zz -r layout/comparator.py
	@test -f $@ || (echo "no $@ was drawn"; exit 1)

# The project's own measurement of LU.b and the wide-metal spacing rules
rules: $(GDS_DIR)/comparator.gds $(GDS_DIR)/comparator_twin.gds
	python3 layout/kit_rules.py $(GDS_DIR)/comparator.gds
	python3 layout/kit_rules.py $(GDS_DIR)/comparator_twin.gds

# The picture of the layout under doc/, committed with its script
layout-plot: $(GDS_DIR)/comparator.gds
	COMPARATOR_GDS=$< COMPARATOR_PNG=doc/comparator_layout.png klayout -zz -r layout/plot.py

# The datasheet's plots from a whole sign-off run's outputs (RUN), named in
# each plot by RUN_LABEL. matplotlib is needed here alone.
RUN       ?= $(BUILD_DIR)/signoff/mikrosar
RUN_LABEL ?= $(RUN)

plots: layout-plot
	python3 -c "import matplotlib" 2>/dev/null || \
	    python3 -m pip install -q --no-cache-dir --disable-pip-version-check matplotlib
	python3 doc/plots.py --run $(RUN) --label "$(RUN_LABEL)" --out doc

# ------------------------------------------------------------------ runs

# One conversion run of the eight DC inputs at the typical corner, on the
# schematics and the extracted comparator, through the sign-off command's
# own simulation set-up. signoff prints only the figures, so the inputs and
# codes are shown from the post's own output in the run folder.
CONVERT_DIR := $(BUILD_DIR)/convert

convert: $(COSIM_LIB) layout
	signoff sim signoff/mikrosar.toml converter --corner tt --samples 0 --out $(CONVERT_DIR)
	@echo
	@python3 -m measure.conversion_table $(CONVERT_DIR)/spec/converter/tt/post.log

# The measurement code's tests and the sequencer's logic tests, on the
# python3 first on PATH (tests/interpreter.sh installs pytest for it).
test: $(COSIM_LIB)
	python=$$(sh tests/interpreter.sh) && $$python -m pytest -q tests

# The whole sign-off, as CI runs it.
signoff: $(COSIM_LIB) layout
	signoff run signoff/mikrosar.toml

# Each block's shortest bench at the corners inside the operating range that
# the specification's corners leave out, outside CI. One log per run goes to
# build/crossings/, and the figures are recorded in doc/crossings.md.
CROSSING_CORNERS := ss_cold ff_hot_low sf_cold_low fs_cold_low ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES := comparator_delay:0 comparator_offset:5 dac_settling:0 sampler:0

crossings: $(COSIM_LIB) layout
	mkdir -p $(BUILD_DIR)/crossings
	status=0; \
	for corner in $(CROSSING_CORNERS); do \
	    for entry in $(CROSSING_BENCHES); do \
	        bench=$${entry%%:*}; samples=$${entry##*:}; \
	        log=$(BUILD_DIR)/crossings/$$corner.$$bench.log; \
	        signoff sim benches/crossings.toml $$bench --corner $$corner \
	            --samples $$samples --out $(BUILD_DIR)/crossings/$$corner.$$bench \
	            > $$log 2>&1 || status=1; \
	        echo "=== $$corner $$bench"; grep -E "^(row|$$bench) " $$log; \
	    done; \
	done; exit $$status

# The converter's codes 0.4 LSB apart across each sample's own threshold of
# decision 0, at both slow corners with 5 mismatch samples, outside CI. One
# log per corner goes to build/midscale/, and the figures are recorded in
# doc/converter_midscale.md. signoff prints no figures for a sample whose
# post fails, which is exactly the sample with a missing code, so every
# sample's own post log is printed as well. A sample without one fails.
MIDSCALE_CORNERS := ss_hot ss_cold
MIDSCALE_SAMPLES := 5

midscale: $(COSIM_LIB) layout
	mkdir -p $(BUILD_DIR)/midscale
	status=0; \
	for corner in $(MIDSCALE_CORNERS); do \
	    out=$(BUILD_DIR)/midscale/$$corner; log=$$out.log; \
	    signoff sim signoff/mikrosar.toml converter_midscale --corner $$corner \
	        --samples $(MIDSCALE_SAMPLES) -j 4 --out $$out > $$log 2>&1 || status=1; \
	    echo "=== $$corner"; grep -E "^converter_midscale " $$log; \
	    found=0; \
	    for post in $$out/spec/converter_midscale/*/post.log; do \
	        [ -f $$post ] || continue; found=$$((found + 1)); \
	        run=$$(basename $$(dirname $$post)); \
	        echo "$$run codes: $$(sed -n 's/.*: code //p' $$post | tr '\n' ' ')"; \
	        echo "$$run figures: $$(grep ' = ' $$post | tr '\n' ' ')"; \
	    done; \
	    [ $$found = $(MIDSCALE_SAMPLES) ] || \
	        { echo "$$corner: $$found post logs for $(MIDSCALE_SAMPLES) samples"; status=1; }; \
	done; exit $$status

# ------------------------------------------------------------------ sequencer flow

# The sequencer through the kit's stock OpenROAD flow, timed at the slow and
# fast corners, which also writes the routed slow-corner output delays into
# the converter's include. CI runs the same script without the include.
flow:
	python3 flow/run.py --spice cells/sequencer_timing.sp

# ------------------------------------------------------------------ housekeeping

clean:
	rm -rf $(COSIM_DIR) $(GDS_DIR)
