# bretrim build, tests and sign-off
SHELL := /bin/bash
PYTHON ?= python3
BUILD := build

.PHONY: all setup decoder array layout layout-png test logic pytest trim crossings noise inl plots signoff clean

all: decoder $(BUILD)/bretrim_array.sp layout

# SET-UP
# The EDA tools and the kit come with the machine; only the test runner is fetched.
setup:
	@$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install -q pytest
	@for tool in ngspice iverilog vvp yosys signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT does not hold sky130A" >&2; exit 1; }

# DECODER
decoder: $(BUILD)/bretrim_decoder.sp

$(BUILD)/bretrim_decoder.sp: rtl/bretrim_decoder.sv scripts/synth_decoder.sh scripts/yosys_json_to_spice.py
	bash scripts/synth_decoder.sh

# DECODER FLOW
# RTL to routed GDS in build/flow, then the routed design's slack, violations and derate.
.PHONY: flow
flow:
	bash flow/run.sh

# UNIT ARRAY
# spice/bretrim_array.sp is committed; sign-off compares it with this fresh copy.
$(BUILD)/bretrim_array.sp: tools/gen_array.py
	@mkdir -p $(BUILD)
	$(PYTHON) tools/gen_array.py $@

array:
	$(PYTHON) tools/gen_array.py spice/bretrim_array.sp

# UNIT ARRAY LAYOUT
# The script needs KLayout's Python module, which the kit's Python carries.
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))

layout: $(BUILD)/layout/bretrim_array.gds

$(BUILD)/layout/bretrim_array.gds: layout/bretrim_array.py tools/gen_array.py
	$(KLAYOUT_PYTHON) layout/bretrim_array.py $@

# doc/bretrim_array.png is committed; this target remakes it from the GDS.
layout-png: $(BUILD)/layout/bretrim_array.gds
	klayout -zz -nc -rx -rd gds=$< -rd png=doc/bretrim_array.png -r layout/snapshot.py

# TESTS
test: setup all pytest logic

pytest:
	$(PYTHON) -m pytest -q tests

logic:
	bash tests/logic/run_logic.sh $(BUILD)/logic

# PRODUCTION TRIM
# The tester's whole procedure (TRIM, I(0), MTRIM0 to MTRIM3, then the bow centring) at 1.8 V and
# 27 C on the typical transistors, each step printed as a tester would copy it,
# then full scale with the LED model. --sweep gives full scale at every TRIM.
trim: setup
	$(PYTHON) tools/trim.py --process tt --folder $(BUILD)/trim

# CROSSINGS
# Outside CI: the shortest bench of each block once at the crossings of the
# specification's ranges, and the input loop's margin at the codes around the
# handoffs and through mirror 0's gain switch at the sign-off corners.
# doc/crossings.md keeps the results.
CROSSINGS := ss_hot,ff_hot_low_supply,ss_cold_low_rc,ff_hot_high_rc
SIGNOFF_CORNERS := tt,ss_cold,ff_hot

# JOBS=N caps the simulations that the long targets run at once.
SIM_JOBS = $(if $(JOBS),-j $(JOBS))

crossings: setup all
	signoff sim crossings/bretrim.toml trim compliance stability transient dnl \
	  --corner $(CROSSINGS) --samples 2 $(SIM_JOBS) --out $(BUILD)/crossings/benches
	signoff sim crossings/bretrim.toml stability_codes stability_switch \
	  --corner $(SIGNOFF_CORNERS) $(SIM_JOBS) --out $(BUILD)/crossings/codes

# MIRROR NOISE
# Outside CI: one output mirror's current noise at full scale, and the ratio
# trim's share of it, at the sign-off corners.
noise: setup
	signoff sim crossings/bretrim.toml mirror_noise --corner $(SIGNOFF_CORNERS) $(SIM_JOBS) --out $(BUILD)/noise

# MODEL INL
# Outside CI: the model bench at ten mismatch samples of each sign-off corner.
# Each run measures the mirror tables on the transistors, trims the model by the
# production procedure and reads INL and DNL over all codes, which doc/inl.md
# keeps before and after trim. INL_SAMPLES, INL_CORNERS and INL_DOC shorten a
# trial run.
INL_SAMPLES ?= 10
INL_CORNERS ?= $(SIGNOFF_CORNERS)
INL_DOC ?= doc/inl.md

inl: setup all
	signoff sim signoff/bretrim.toml model --corner $(INL_CORNERS) --samples $(INL_SAMPLES) $(SIM_JOBS) --out $(BUILD)/inl
	$(PYTHON) tools/inl_table.py $(BUILD)/inl/spec/model $(INL_DOC) \
	  --source "\`make inl\` at commit $$(git describe --always --dirty 2>/dev/null || echo unknown)"

# DATASHEET CURVES
# Outside CI. matplotlib is fetched into build/ for this target alone. The
# settling, compliance and trim runs are the benches' own, and the linearity
# curves are the trimmed tt samples of `make inl`.
PLOTS := $(BUILD)/plots

plots: inl
	PYTHONPATH=$(PLOTS)/python $(PYTHON) -c 'import matplotlib' 2>/dev/null || \
	  $(PYTHON) -m pip install -q --target $(PLOTS)/python matplotlib
	signoff sim signoff/bretrim.toml transient compliance --corner $(SIGNOFF_CORNERS) $(SIM_JOBS) --out $(PLOTS)/benches
	$(PYTHON) tools/trim.py --sweep --folder $(PLOTS)/trim
	PYTHONPATH=$(PLOTS)/python $(PYTHON) tools/plots.py --benches $(PLOTS)/benches/spec \
	  --trim $(PLOTS)/trim/sweep.txt --inl $(BUILD)/inl/spec/model --out doc/plots

# SIGN-OFF
signoff: setup all
	signoff run signoff/bretrim.toml

clean:
	rm -rf $(BUILD)
