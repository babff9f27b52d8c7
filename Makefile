SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT ?= klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all top test check layout layout-png ties crossings

all: rtl layout

include rtl/rtl.mk
include model/model.mk
include doc/datasheet.mk
include flow/flow.mk

# WHOLE CIRCUIT AT TYPICAL
top: rtl
	$(SIGNOFF) sim signoff/watdrive.toml top --corner typical

# LAYOUT OF THE CORE
# The kit's PCells load only inside KLayout, with its technology on KLAYOUT_PATH.
LAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "layout: no ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }
	$(LAYOUT_ENV) $(KLAYOUT) -zz -r layout/core.py

layout-png:
	$(LAYOUT_ENV) PICTURES=1 $(KLAYOUT) -zz -r layout/core.py

# The kit's deck flags LU.b only on an N+ active shape with no part near a tie, so a long finger
# that is partly beyond 20 um passes there. This reads the rule on every part.
CORE_CELLS := input_buffer current_switch mod_sink
ties: layout
	$(PYTHON) layout/ties.py $(CORE_CELLS:%=build/layout/%.gds)

# TESTS AND SIGN-OFF
test: rtl
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is printed when both are done.
check: test layout ties
	status=0; pids=""; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/check-$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/check-$$(basename $$config .toml).log; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# CROSSINGS, OUTSIDE CI
crossings: rtl layout
	bash crossings/run.sh
