# Hemla LNA
PYTHON ?= python3
JOBS ?= 2
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sizing typ corners sweep-temp check test signoff clean

sizing:
	$(PYTHON) -m hemla.sizing

typ:
	signoff sim signoff/hemla.toml sp noise startup --corner tt --samples 0 -j $(JOBS) --out build/typ

corners:
	signoff sim signoff/hemla.toml sp noise startup --corner ss_hot,ss_cold,ff_hot,ff_cold --samples 0 -j $(JOBS) --out build/corners

sweep-temp:
	$(PYTHON) -m hemla.sweep --corner tt --cores $(JOBS)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build
