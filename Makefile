# latskew
CONFIG := signoff/latskew.toml
CORNER ?= typical
PYTHON ?= python3

BENCHES := function image vdl skew jitter power headroom
SEEDS ?= 1 2 3 4 5 6 7 8 9 10

.PHONY: test signoff lock skew-seeds $(BENCHES)

test:
	$(PYTHON) -m pytest -q tests

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock

# Skew before correction at typical, two mismatch draws for each seed
skew-seeds:
	@rm -f build/skew_seeds.txt; mkdir -p build
	@for seed in $(SEEDS); do \
	  echo "seed $$seed"; \
	  signoff sim $(CONFIG) skew --corner typical --samples 2 --seed $$seed -j 1 --out build/skew_seeds/$$seed > /dev/null || exit 1; \
	  for log in build/skew_seeds/$$seed/spec/skew/*/run.log; do \
	    skew=$$(sed -n 's/^skew_ps = //p' $$log); \
	    echo "  $$(basename $$(dirname $$log)) skew_ps = $$skew"; \
	    echo "$$skew" >> build/skew_seeds.txt; \
	  done; \
	done
	@awk '{ sum += $$1; square += $$1 * $$1 } END { mean = sum / NR; \
	  printf "draws = %d\nmean_ps = %.4g\nsigma_ps = %.4g\n", NR, mean, sqrt((square - NR * mean * mean) / (NR - 1)) }' build/skew_seeds.txt
