# Hemla LNA
PYTHON ?= python3
JOBS ?= 2
PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: requirements sizing typ corners sweep-temp model datasheet twotone layout rules density resistance check test signoff clean

sizing: requirements layout
	@echo "make sizing: width and current sweep of M1 and M2, Cex sweep, the whole amplifier's noise fit and coils, about 2 minutes with JOBS=2"
	$(PYTHON) -m hemla.sizing --jobs $(JOBS)

typ: requirements layout
	@echo "make typ: sp, noise and startup at tt through signoff sim, about 40 seconds with JOBS=2"
	signoff sim signoff/hemla.toml sp noise startup --corner tt --samples 0 -j $(JOBS) --out build/typ

corners: requirements layout
	@echo "make corners: sp, noise and startup at ss_hot, ss_cold, ff_hot and ff_cold through signoff sim, about 1 minute with JOBS=2"
	signoff sim signoff/hemla.toml sp noise startup --corner ss_hot,ss_cold,ff_hot,ff_cold --samples 0 -j $(JOBS) --out build/corners

model: requirements layout
	@echo "make model: the model bench at tt through signoff sim, about 20 seconds"
	signoff sim signoff/hemla.toml model --corner tt --samples 0 -j 1 --out build/model-run
	@echo "make model: the model's report and error budget, about 1 minute"
	$(PYTHON) -m hemla.model --from build/model-run/spec/model/tt --folder build/model --budget --json build/model/model.json

datasheet: requirements layout model
	@echo "make datasheet: every bench at every corner, then the Touchstone fits and plots, 3.5 minutes with JOBS=7 on 2026-12-25, model and layout included"
	$(PYTHON) -m hemla.datasheet --jobs $(JOBS)

twotone: requirements layout
	@echo "make twotone: the model bench at the five corners through signoff sim, about 1 minute with JOBS=2"
	signoff sim signoff/hemla.toml model --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 -j $(JOBS) --out build/twotone-model
	@echo "make twotone: 55 two-tone transients on the extracted core, five powers and their floor runs at each of five corners, 22 minutes with JOBS=7 on a fresh clone on 2026-12-25, and 54 with JOBS=4 on a shared machine the same day"
	$(PYTHON) -m hemla.twotone build/twotone-model/spec/values.csv --jobs $(JOBS)

sweep-temp: requirements layout
	@echo "make sweep-temp: noise and sp at tt in 5 C steps through signoff sim, about 35 seconds with JOBS=2"
	$(PYTHON) -m hemla.sweep --corner tt --cores $(JOBS)

# Install the Python packages, as CI does, so that a fresh machine runs every target
requirements:
	$(PYTHON) -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements.txt

# Every drawn block has its script in layout/, named after its cell; kit.py holds their drawing helpers
BLOCKS := $(basename $(notdir $(filter-out layout/rules.py layout/kit.py layout/__init__.py,$(wildcard layout/*.py))))

# The kit's PCell loader writes its preprocessed modules under TMPDIR and deletes them again, so builds of two
# copies at once, as signoff's faults run them, must not share one temporary folder
layout:
	@mkdir -p build/tmp
	@for block in $(BLOCKS); do \
		echo "make layout: $$block"; \
		TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
			klayout -zz -r layout/$$block.py || exit 1; \
	done

rules: requirements layout
	@for block in $(BLOCKS); do $(PYTHON) -m layout.rules build/gds/$$block.gds || exit 1; done

# The kit's density deck on every drawn block. Its minimum densities need the chip's fill, so only the maxima
# speak for a block; the run itself fails on those minima, and the target prints what it measured.
DENSITY := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

density: layout
	@echo "make density: the kit's density deck on every drawn block, a few seconds each"
	@mkdir -p build/density
	@for block in $(BLOCKS); do \
		echo "make density: $$block"; \
		$(PYTHON) $(DENSITY) --path=build/gds/$$block.gds --topcell=$$block --run_dir=build/density/$$block \
			--density_only --density_thr=1 > build/density/$$block.log 2>&1; \
		grep -E "Density %" build/density/$$block.log | sed 's/.*: //' | grep . || exit 1; \
	done

# What the core's wiring resistance costs: sp and noise at tt and ss_hot with the core extracted with capacitance
# only and with resistance, then the resistance run again with each net's wiring shorted in turn
resistance: requirements layout
	@echo "make resistance: sp and noise on both views at tt and ss_hot, then 32 reruns of one deck each"
	@mkdir -p build/resistance
	awk '/^name = /{core = ($$0 == "name = \"lna_core\"")} core && /^parasitics = "c"$$/{$$0 = "parasitics = \"rc\""} {print}' \
		signoff/hemla.toml > build/resistance/hemla_rc.toml
	signoff sim signoff/hemla.toml sp noise --corner tt,ss_hot --samples 0 -j $(JOBS) --out build/resistance/c
	signoff sim build/resistance/hemla_rc.toml sp noise --corner tt,ss_hot --samples 0 -j $(JOBS) --out build/resistance/rc
	@for corner in tt ss_hot; do for bench in sp noise; do \
		echo "make resistance: $$bench at $$corner, each net's wiring shorted in turn"; \
		$(PYTHON) -m hemla.wiring $$bench build/resistance/rc/spec/$$bench/$$corner --out build/resistance/wiring/$$bench-$$corner \
			--nets "gate source xpair_mid drain vss vdd vcas,bypass" || exit 1; \
	done; done

test: requirements
	$(PYTHON) -m pytest -q tests

signoff: requirements layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

check: test rules signoff

clean:
	rm -rf build
