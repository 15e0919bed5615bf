# Hemla LNA
PYTHON ?= python3
JOBS ?= 2
PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sizing typ corners sweep-temp model datasheet twotone layout rules check test signoff clean

sizing: layout
	$(PYTHON) -m hemla.sizing

typ: layout
	signoff sim signoff/hemla.toml sp noise startup --corner tt --samples 0 -j $(JOBS) --out build/typ

corners: layout
	signoff sim signoff/hemla.toml sp noise startup --corner ss_hot,ss_cold,ff_hot,ff_cold --samples 0 -j $(JOBS) --out build/corners

model: layout
	signoff sim signoff/hemla.toml model --corner tt --samples 0 -j 1 --out build/model-run
	$(PYTHON) -m hemla.model --from build/model-run/spec/model/tt --folder build/model --budget --json build/model/model.json

datasheet: layout model
	$(PYTHON) -m hemla.datasheet --jobs $(JOBS)

twotone: layout
	signoff sim signoff/hemla.toml model --corner tt,ss_hot,ss_cold --samples 0 -j $(JOBS) --out build/twotone-model
	$(PYTHON) -m hemla.twotone build/twotone-model/spec/values.csv --jobs $(JOBS)

sweep-temp: layout
	$(PYTHON) -m hemla.sweep --corner tt --cores $(JOBS)

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lna_core.py

rules: layout
	$(PYTHON) -m layout.rules build/gds/lna_core.gds

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

check: test rules signoff

clean:
	rm -rf build
