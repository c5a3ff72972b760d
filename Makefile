# Komkick

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check charge pytest signoff pending test clean

all: check

# kit, tools and configurations
check:
	@test -d "$(PDK_ROOT)/sky130A/libs.tech/combined" || { echo "PDK_ROOT does not hold sky130A"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is missing"; exit 1; }
	@for config in $(CONFIGS); do $(SIGNOFF) validate $$config || exit 1; done

# +150 mV start-up at tt
charge: check
	$(SIGNOFF) sim signoff/komkick.toml charge_p150 --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: check
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# open items, printed at every run
pending:
	@echo "Open items (signoff/pending):"
	@grep -Ev '^[[:space:]]*(#|$$)' signoff/pending

test: pytest pending signoff

clean:
	rm -rf build
