CONFIG ?= signoff/diltak.toml
BENCH ?= modulator_sine
CORNER ?= typ
PYTHON ?= python3

.PHONY: all modulator model datasheet sine-slow sine-split bench test pytest signoff lock clean layout layout-image extract vias \
	crossed crossed-blocks crossed-modulator

all: modulator

# Whole modulator at typical, fast range: SNDR and power
modulator:
	signoff sim $(CONFIG) modulator_sine --corner typ
	signoff sim $(CONFIG) modulator_dc --corner typ

# Model figures of both ranges at typical parameters
model:
	$(PYTHON) -m model

# doc/datasheet.md and its plots from one whole CI run and the slow-range sines of make sine-slow, e.g.
# make datasheet RUN=../clone NAME="commit 0123abc" LONG=build/long LONG_NAME="commit 0123abc"
datasheet:
	$(PYTHON) scripts/datasheet.py "$(abspath $(RUN))" "$(NAME)" "$(abspath $(LONG))" "$(LONG_NAME)"

# Slow-range SNDR on transistors (outside CI, 140 to 165 CPU minutes a run): 293 kHz at typ and at
# 1.08 V, 195 kHz at typ, side by side
sine-slow:
	signoff sim signoff/long/diltak.toml modulator_sine_slow --corner typ -j 1 --out build/long/typ & one=$$!; \
	signoff sim signoff/long/diltak.toml modulator_sine_slow --corner typ_low_supply -j 1 --out build/long/low_supply & two=$$!; \
	signoff sim signoff/long/diltak.toml modulator_sine_slow_bin2 --corner typ -j 1 --out build/long/bin2 & three=$$!; \
	status=0; for job in $$one $$two $$three; do wait $$job || status=1; done; exit $$status

# In-band error of the sine record split into sampler timing, DAC drive and loop shaping (schematic)
sine-split:
	signoff sim $(CONFIG) modulator_sine_split --corner typ --schematic

# One bench at one corner, e.g. make bench BENCH=nsq_osc CORNER=slow_hot
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: pytest vias extract signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Whole sign-off on every configuration
signoff:
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; exit $$status

lock:
	signoff lock

# CROSSED CORNERS
# Outside CI. A run whose folder holds a done file is not repeated. modulator_dc runs one
# corner at a time; each corner runs both ranges, one after the other.
CROSSED_CONFIG ?= signoff/crossed/diltak.toml
CROSSED_CORNERS ?= fast_hot_low slow_cold_bcs slow_hot_bcs fast_cold_wcs slow_cold_high
CROSSED_BENCHES ?= integrator_loop comparator sampler nsq_osc
CROSSED_MODULATOR ?= fast_hot_low slow_cold_bcs slow_hot_bcs

define crossed_run
build/crossed/$(1)_$(2)/done:
	@mkdir -p build/crossed
	@echo "$(1) at $(2)"
	@signoff sim $(CROSSED_CONFIG) $(1) --corner $(2) -j 1 --out build/crossed/$(1)_$(2) \
		> build/crossed/$(1)_$(2).log 2>&1; echo "exit status $$$$?" >> build/crossed/$(1)_$(2).log
	@touch $$@
endef

$(foreach bench,$(CROSSED_BENCHES) modulator_dc,$(foreach corner,$(CROSSED_CORNERS),\
	$(eval $(call crossed_run,$(bench),$(corner)))))

crossed:
	$(MAKE) -j 3 crossed-blocks
	$(MAKE) -j 1 crossed-modulator
	@grep -h "^row\|^exit status [^0]" build/crossed/*.log || true

crossed-blocks: $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS),build/crossed/$(bench)_$(corner)/done))

crossed-modulator: $(foreach corner,$(CROSSED_MODULATOR),build/crossed/modulator_dc_$(corner)/done)

# nsq_core layout into build/layout/, and its picture for the docs
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout:
	klayout -zz -r layout/nsq_core.py

# every Via1 to TopVia2 cut wholly inside both its metals; the sign-off DRC's TV1.d passes a
# TopVia1 half outside TopMetal1 (tests/faults/layout_tv1_outside.patch)
vias: layout
	klayout -zz -rd gds=build/layout/nsq_core.gds -r layout/via_cover.py

layout-image: layout
	klayout -zz -r layout/nsq_core_image.py

# Magic's extraction of the drawn core, with its small coupling capacitors lumped to ground;
# the sign-off simulates this netlist wherever nsq_core is used
extract: layout
	signoff extract -D pex= signoff/nsq_core.toml nsq_core
	$(PYTHON) scripts/lump_coupling.py build/extracted/nsq_core.spice build/pex/nsq_core.spice

clean:
	rm -rf build
