PYTHON ?= python3
CONFIG := signoff/aldex.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PACKAGES := build/python-packages.stamp
CROSSINGS := ss_cold_plow,ss_hot_plow,ff_hot_lowvdd,ff_cold_phigh
CROSSING_BENCHES := core_op balun_ac balun_loop cmfb_loop bias_loop rf_k xfmr upconv

.PHONY: upconv iq_upconv test layout extract signoff results crossings midnode noise-check touchstone plots clean

# Main job: the up-conversion bench at the typical corner
upconv: $(PACKAGES) extract
	signoff sim $(CONFIG) upconv --corner tt

# The quadrature pair's up-conversion bench at the typical corner
iq_upconv: $(PACKAGES) extract
	signoff sim signoff/aldex_iq.toml iq_upconv --corner tt

test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

$(PACKAGES): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Drawn blocks, built by their Magic scripts under build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(wildcard layout/*.tcl)

layout:
	@for script in $(LAYOUTS); do echo "magic $$script"; $(MAGIC) $$script </dev/null || exit 1; done

# The drawn blocks as the whole circuit simulates them: Magic's netlists from
# `signoff extract`, with each device's fingers joined (aldex/merge_fingers.py)
DRAWN := aldex_core if_balun

# Each block's own configuration, which names no extracted netlist, gives Magic's
extract: layout
	@for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	mkdir -p build/merged
	@for cell in $(DRAWN); do \
	    $(PYTHON) -m aldex.merge_fingers build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

signoff: $(PACKAGES) extract
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

results:
	$(PYTHON) -m aldex.results README.md build/signoff/aldex build/signoff/aldex_core build/signoff/if_balun
	$(PYTHON) -m aldex.iq_results README.md build/signoff/aldex_iq

# Each block's shortest bench at the crossings of the ranges, once, outside CI
crossings: $(PACKAGES) extract
	@status=0; \
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/crossings || status=1; \
	signoff sim benches/iq_crossings.toml divider --corner $(CROSSINGS) --out build/crossings_iq || status=1; \
	exit $$status

# The up-conversion gain with and without spirals at the core's middle nodes, outside CI.
# Pinning f_lo keeps the band rows of upconv from adding runs at the band's ends.
MIDNODE_SWEEP := 29.4e-9,42e-9,58.8e-9,84e-9

midnode: $(PACKAGES) extract
	mkdir -p build/midnode
	signoff sim benches/midnode.toml upconv midnode --corner tt,ss_hot,ff_cold --at if_cm=0.25,0.35 \
	    --at f_lo=2.44e9 -j 2 --out build/midnode/corners > build/midnode/corners.log
	signoff sim benches/midnode.toml midnode --corner tt --at if_cm=0.25 --at lmid=$(MIDNODE_SWEEP) \
	    -j 2 --out build/midnode/sweep > build/midnode/sweep.log
	$(PYTHON) -m aldex.midnode build/midnode/corners.log build/midnode/sweep.log

# The core's converted noise from a seeded transient against the model's frozen-phase
# estimate, at tt, outside CI (aldex/noise_check.py; its two transients run side by side)
noise-check: $(PACKAGES) extract
	mkdir -p build/noise_check
	signoff sim benches/noise_check.toml noise_check --corner tt --at if_cm=0.25 -j 1 \
	    --out build/noise_check/run > build/noise_check/run.log || { cat build/noise_check/run.log; exit 1; }
	grep '^noise_check' build/noise_check/run.log

# IF input and RF output S-parameters at the sign-off corners, outside CI
CORNERS := tt,ss_cold,ss_hot,ff_cold
JOBS ?= 2

touchstone: $(PACKAGES) extract
	signoff sim benches/sparams.toml sp_if sp_rf --corner $(CORNERS) --at if_cm=0.25,0.35 -j $(JOBS) --out build/sparams
	$(PYTHON) -m aldex.touchstone build/sparams build/touchstone

# Datasheet figures from a whole run of signoff/aldex.toml; RUN_NAME goes in each footer
PLOT_RUN ?= build/signoff/aldex

IQ_PLOT_RUN ?= build/signoff/aldex_iq

plots: $(PACKAGES)
	$(PYTHON) -m aldex.plots $(PLOT_RUN) doc $(if $(RUN_NAME),--run-name "$(RUN_NAME)")
	$(PYTHON) -m aldex.iq_plots $(IQ_PLOT_RUN) doc $(if $(RUN_NAME),--run-name "$(RUN_NAME)")

clean:
	rm -rf build
