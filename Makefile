SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all top test check crossings

all: rtl top

include rtl/rtl.mk

# WHOLE CIRCUIT AT TYPICAL
top: rtl
	$(SIGNOFF) sim signoff/watdrive.toml top --corner typical

# TESTS AND SIGN-OFF
test: rtl
	$(PYTHON) -m pytest -q tests

check: test
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# CROSSINGS, OUTSIDE CI
crossings: rtl
	bash crossings/run.sh
