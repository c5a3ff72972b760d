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

# drawn cells, one GDS a cell under build/layout, before any sign-off run
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png
signoff: layout

layout:
	@mkdir -p build/layout
	rm -f build/layout/*.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/komkick.tcl </dev/null >build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }

# the layout plots in the documents
layout-png: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/kk_switch.gds doc/kk_switch.png --width 480
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/komkick_core.gds doc/komkick_core.png --width 960

# smallest start and oscillation threshold of each polarity at each corner, on the
# schematic, recorded in doc/results
.PHONY: minstart
minstart: check
	$(PYTHON) tools/minstart.py --jobs 6 --schematic --out build/minstart --record doc/results/minstart.md

# monitor trips over 200 mismatch samples at every corner, recorded in doc/results
.PHONY: mismatch
mismatch: check layout
	$(PYTHON) tools/mismatch.py --samples 200 -j 6

# CPU time of every bench that CI runs, one run at tt, recorded in doc/results
.PHONY: bench-times
bench-times: check layout
	$(PYTHON) tools/bench_times.py $(CONFIGS) --record doc/results/bench-times.md

# largest load after EN at each corner and polarity, on the extracted leaves, recorded in doc/results
.PHONY: surplus
surplus: check layout
	$(PYTHON) tools/surplus.py --jobs 6 --out build/surplus --record doc/results/surplus.md

# the model beside the transistors over input and corner, recorded in doc/results
.PHONY: sweep
sweep: check layout
	$(PYTHON) tools/sweep.py --jobs 6

# the +150 mV start-up on the whole core extracted with resistance, about 80 min of one
# core, recorded in doc/results; core-rc-record writes the record from the last run
CORE_RC_OUT = build/core_rc
.PHONY: core-rc core-rc-record
core-rc: check layout
	@mkdir -p build
	@git rev-parse --short HEAD > $(CORE_RC_OUT).commit
	@git diff --quiet HEAD -- design benches layout tools/core_rc.toml || echo "with uncommitted changes" >> $(CORE_RC_OUT).commit
	-$(SIGNOFF) sim tools/core_rc.toml charge_p150 --corner tt --out $(CORE_RC_OUT) -j 1 > $(CORE_RC_OUT).log 2>&1
	$(MAKE) core-rc-record

core-rc-record:
	@test -f $(CORE_RC_OUT).commit && test -f $(CORE_RC_OUT).log || { echo "no run in $(CORE_RC_OUT), make core-rc first"; exit 1; }
	@grep -q "^charge_p150 tt: .*t_enable_ms=" $(CORE_RC_OUT).log || { cat $(CORE_RC_OUT).log; echo "the run printed no enable time"; exit 1; }
	@mkdir -p doc/results
	@{ echo "# Whole core extracted with resistance"; echo; \
	  echo "Written by \`make core-rc-record\`, which \`make core-rc\` calls after its run, from a run at commit $$(tr '\n' ' ' < $(CORE_RC_OUT).commit | sed 's/ *$$//'). The run is \`signoff sim tools/core_rc.toml charge_p150 --corner tt\`: the +150 mV start-up on komkick_core extracted by Magic with resistance and capacitance, its wiring and R_feed's contact heads included, wrapped by \`komkick\` with D2's well PNP. It is too long for CI, and only tt was run. The row is the enable time of \`signoff/komkick_core.toml\`, at most 8 ms."; \
	  echo; echo '```'; grep -E "^(charge_p150 tt:|row )" $(CORE_RC_OUT).log; echo '```'; } > doc/results/core-rc.md
	@cat doc/results/core-rc.md

# D1's substrate current beside the least sink that upsets the monitor, recorded in doc/results
.PHONY: substrate
substrate: check
	@mkdir -p doc/results build/substrate
	@{ echo "# Substrate injection"; echo; \
	  echo "Written by \`make substrate\` at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- design benches tools signoff layout || echo ' with uncommitted changes'). D1's figures come from \`signoff sim signoff/komkick.toml d1_body --corner C --schematic\` (schematic), and the sinks from \`signoff sim signoff/komkick.toml inject --corner C\` (the drawn reference and monitor, extracted), as printed."; \
	  echo; echo '```'; \
	  for corner in tt ss_cold ff_hot; do \
	    for bench in d1_body inject; do \
	      log=build/substrate/$${bench}_$$corner.log; flags=$$([ $$bench = d1_body ] && echo --schematic); \
	      $(SIGNOFF) sim signoff/komkick.toml $$bench --corner $$corner $$flags --out build/substrate/$${bench}_$$corner -j 2 >$$log 2>&1 || { cat $$log >&2; exit 1; }; \
	      grep "^$$bench $$corner: [a-z_0-9]*=" $$log | grep -iv 'ngspice\|error' || { cat $$log >&2; exit 1; }; \
	    done; \
	  done; echo '```'; } > build/substrate.md
	mv build/substrate.md doc/results/substrate.md
	cat doc/results/substrate.md

# crossed corners of tools/crossed_corners.toml, run once outside CI and recorded in doc/results
CROSSED_OUT ?= build/crossed

.PHONY: crossed
crossed: check
	$(PYTHON) tools/crossed.py --out $(CROSSED_OUT) --signoff $(SIGNOFF) --jobs 4

# datasheet curves: start-up on the extracted leaves at every corner, 200 monitor
# samples at tt and the monitor's current against STORE, plotted into doc/datasheet
DATASHEET_RUNS ?= build/datasheet
.PHONY: datasheet
datasheet: check
	@for cell in kk_switch kk_gatebias kk_doubler kk_clamp kk_iref kk_monitor; do \
	  test build/layout/$$cell.gds -nt layout/komkick.tcl || { echo "build/layout/$$cell.gds is missing or older than layout/komkick.tcl, run make layout first"; exit 1; }; \
	done
	$(SIGNOFF) sim signoff/komkick.toml charge_p100 charge_m100 charge_p150 --corner tt,ss_cold,ff_hot --out $(DATASHEET_RUNS)/charge -j 2
	$(SIGNOFF) sim signoff/komkick.toml monitor_trip --corner tt --samples 200 --out $(DATASHEET_RUNS)/trip -j 2
	$(SIGNOFF) sim tools/datasheet.toml iq_store --corner tt,ss_cold,ff_hot --out $(DATASHEET_RUNS)/iq -j 2
	$(PYTHON) tools/datasheet.py --runs $(DATASHEET_RUNS) --out doc/datasheet
