# latskew
CONFIG := signoff/latskew.toml
CORNER ?= typical
PYTHON ?= python3

BENCHES := function image vdl jitter power headroom

.PHONY: test signoff lock $(BENCHES)

test:
	$(PYTHON) -m pytest -q tests

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock
