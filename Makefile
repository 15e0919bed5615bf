# Hemla LNA
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sizing typ corners sweep-temp check test signoff clean

sizing:
	$(PYTHON) -m hemla.sizing

typ:
	$(PYTHON) -m hemla.typ --corner tt

corners:
	@for corner in ss_hot ss_cold ff_hot ff_cold; do $(PYTHON) -m hemla.typ --corner $$corner || exit 1; done

sweep-temp:
	$(PYTHON) -m hemla.sweep --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build
