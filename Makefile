PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: main test pytest signoff crossings-large plots datasheet clean

main:
	signoff sim signoff/pa.toml large_high --corner tt --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
		log=build/signoff-$$(basename $$config .toml).log; \
		signoff run $$config > $$log 2>&1 || status=1; \
		cat $$log; \
	done; exit $$status

crossings-large:
	signoff sim runs/crossings_large.toml large_high --corner fast_hot_low,passives_slow,passives_fast --samples 0 -j 3

plots:
	$(PYTHON) -m measure.plots doc/plots build/signoff/pa/spec

datasheet:
	$(PYTHON) -m measure.datasheet build/signoff/pa/spec/values.csv doc/datasheet.md

clean:
	rm -rf build
