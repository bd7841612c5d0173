# latskew
CONFIG := signoff/latskew.toml
CORNER ?= typical
SEEDS ?= 1 2 3 4 5 6 7 8 9 10
VENV := build/venv
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

# The measurement code and the benches' post scripts run in the project's own environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

BENCHES := function image vdl vdl_model dac skew jitter power headroom
LOGIC := detector flow

.PHONY: test layout plot signoff lock skew-seeds tone-skew records datasheet-plots $(BENCHES) $(LOGIC)

$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: $(VENV)/ready
	python -m pytest -q tests

$(BENCHES): $(VENV)/ready layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The detector's bench and flow have no corner
$(LOGIC): $(VENV)/ready
	signoff sim $(CONFIG) $@

# Drawn blocks: Magic places the kit's devices, then the resistors get their EXTBlock marker
# Each script runs in a folder of its own, so the blocks can be drawn side by side.
DRAWN := ti_core delay_dac hold_stage clock_receivers
layout: $(DRAWN:%=build/layout/%.gds) build/layout/delay_dac.spice

build/layout/ti_core.gds: circuit/ti_core.spice circuit/bootstrap_switch.spice circuit/delay_cell.spice circuit/switch_driver.spice
build/layout/delay_dac.gds: circuit/delay_dac.spice
build/layout/hold_stage.gds: circuit/hold_stage.spice circuit/hold_follower.spice circuit/bias.spice
build/layout/clock_receivers.gds: circuit/clock_receivers.spice circuit/clock_buffer.spice

build/layout/%.gds: layout/%.tcl layout/extblock.py
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$*
	LAYOUT_DIR=build/layout/$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	tail -1 build/layout/$*.log
	mv build/layout/$*/$*.gds $@
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# The delay DAC is simulated from its own extraction, which leaves out capacitances under 1 fF
build/layout/delay_dac.spice: build/layout/delay_dac.gds layout/extract.tcl circuit/delay_dac.spice
	CELL=delay_dac magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/layout/delay_dac.extract.log 2>&1 || { tail -20 build/layout/delay_dac.extract.log; exit 1; }
	tail -1 build/layout/delay_dac.extract.log

# Pictures of the drawn blocks for the documents
plot: layout
	for cell in $(DRAWN); do $(KLAYOUT_PYTHON) layout/plot.py build/layout/$$cell.gds doc/$$cell.png || exit 1; done

# Long records of the model's loop and spectra, from the image runs of a sign-off run
SIGNOFF_RUN ?= build/signoff/latskew
RUN_LABEL ?= $(SIGNOFF_RUN)
records: $(VENV)/ready
	python -m latskew.records $(SIGNOFF_RUN) build/records
	cp build/records/records.txt doc/model_records.txt

# Datasheet plots from the same sign-off run and records
datasheet-plots: $(VENV)/ready
	python -m latskew.plots $(SIGNOFF_RUN) build/records "$(RUN_LABEL)" doc

signoff: $(VENV)/ready layout
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config ;; esac; done

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock

# One figure of a bench at typical over two mismatch draws for each seed, with its mean and sigma,
# read from each draw's log (run.log of a deck, command.log of a command)
# SEED_JOBS seeds run at a time, each with its two draws side by side.
SEED_JOBS ?= 1
define seed_figure
	@rm -rf build/$(1); mkdir -p build/$(1)
	@printf '%s\n' $(SEEDS) | xargs -P $(SEED_JOBS) -I SEED sh -c \
	  'echo "seed SEED"; signoff sim $(CONFIG) $(1) --corner typical --samples 2 --seed SEED -j 2 --out build/$(1)/SEED > build/$(1)/SEED.log 2>&1 || { tail -5 build/$(1)/SEED.log; exit 255; }'
	@for seed in $(SEEDS); do \
	  for log in build/$(1)/$$seed/spec/$(1)/*_sample_*/$(3); do \
	    value=$$(sed -n 's/^$(2) = //p' $$log); \
	    [ -n "$$value" ] || { echo "no $(2) in $$log" >&2; exit 1; }; \
	    echo "seed $$seed $$(basename $$(dirname $$log)) $(2) = $$value"; \
	    echo "$$value" >> build/$(1)/values.txt; \
	  done; \
	done
	@awk '{ sum += $$1; square += $$1 * $$1 } END { mean = sum / NR; \
	  printf "draws = %d\nmean_ps = %.4g\nsigma_ps = %.4g\n", NR, mean, sqrt((square - NR * mean * mean) / (NR - 1)) }' build/$(1)/values.txt
endef

# Skew before correction at typical from held ramps through the common mode
skew-seeds: $(VENV)/ready layout
	$(call seed_figure,skew,skew_ps,run.log)

# Skew before correction at typical from a full-scale tone, the image bench's first whole-circuit fit
tone-skew: $(VENV)/ready layout
	$(call seed_figure,tone_skew,skew_ps,command.log)
