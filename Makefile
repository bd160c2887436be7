# Piekick cold-start unit
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit signoff gds png tables startup esro-threshold sweeps clean

all: test

# the project's test command: unit tests, then sign-off of every configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: gds
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# drawn cells, built from their scripts
GDS := build/gds/esro.gds build/gds/dickson.gds

gds: $(GDS)

build/gds/%.gds: layout/%.py layout/common.py
	$(PYTHON) layout/$*.py $@

# layout pictures (committed)
png: $(GDS)
	$(PYTHON) layout/png.py --out doc $(GDS)

# sizing tables swept from the kit (committed)
tables:
	$(PYTHON) tools/sizing.py --out tables

# full transistor start-up at typical against the start-up model
startup: gds
	$(PYTHON) tools/startup.py --out results/startup

# lowest input at which the loaded ESRO sustains, typical
esro-threshold: gds
	$(PYTHON) tools/esro_threshold.py --out results/esro_threshold.csv

# the start-up model over input and temperature at each corner
sweeps: gds
	$(PYTHON) tools/sweeps.py --out results/sweeps

clean:
	rm -rf build
