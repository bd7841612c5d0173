# latskew
CONFIG := signoff/latskew.toml
CORNER ?= typical
SEEDS ?= 1 2 3 4 5 6 7 8 9 10
VENV := build/venv

# The measurement code and the benches' post scripts run in the project's own environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

BENCHES := function image vdl dac jitter power headroom

.PHONY: test signoff lock $(BENCHES)

$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: $(VENV)/ready
	python -m pytest -q tests

$(BENCHES): $(VENV)/ready
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: $(VENV)/ready
	signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock
