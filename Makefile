CONFIG ?= signoff/diltak.toml
BENCH ?= modulator_sine
CORNER ?= typ
PYTHON ?= python3

.PHONY: all modulator sine-split bench test pytest signoff lock clean layout layout-image extract

all: modulator

# Whole modulator at typical, fast range: SNDR and power
modulator:
	signoff sim $(CONFIG) modulator_sine --corner typ
	signoff sim $(CONFIG) modulator_dc --corner typ

# In-band error of the sine record split into sampler timing, DAC drive and loop shaping (schematic)
sine-split:
	signoff sim $(CONFIG) modulator_sine_split --corner typ --schematic

# One bench at one corner, e.g. make bench BENCH=nsq_osc CORNER=slow_hot
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: pytest extract signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Whole sign-off on every configuration
signoff:
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; exit $$status

lock:
	signoff lock

# nsq_core layout into build/layout/, and its picture for the docs
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout:
	klayout -zz -r layout/nsq_core.py

layout-image: layout
	klayout -zz -r layout/nsq_core_image.py

# Magic's extraction of the drawn core, with its small coupling capacitors lumped to ground;
# the sign-off simulates this netlist wherever nsq_core is used
extract: layout
	signoff extract -D pex= signoff/nsq_core.toml nsq_core
	$(PYTHON) scripts/lump_coupling.py build/extracted/nsq_core.spice build/pex/nsq_core.spice

clean:
	rm -rf build
