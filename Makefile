# Piekick cold-start unit
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit signoff gds png tables startup startup60 esro-threshold sweeps start60 clean

all: test

# the project's test command: unit tests and sign-off of every configuration
# Both run side by side, each target's output held until it ends, to keep CI near 30 minutes.
test:
	$(MAKE) -j2 --output-sync=target unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration at once; each log is printed whole once all have ended
signoff: gds
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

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

# the same at the bottom of the generator range
startup60: gds
	$(PYTHON) tools/startup.py --vdd 0.06 --horizon 3e-3 --out results/startup60 --work build/startup60

# lowest input at which the loaded ESRO sustains, typical
esro-threshold: gds
	$(PYTHON) tools/esro_threshold.py --out results/esro_threshold.csv

# the start-up model over input and temperature at each corner
sweeps: gds
	$(PYTHON) tools/sweeps.py --out results/sweeps

# cold start from 60 mV on transistors at the slow and fast corners and the sf and fs crossings, 3 ms horizon
start60: gds
	$(PYTHON) tools/start60.py --out results/start60 --jobs 6

clean:
	rm -rf build
