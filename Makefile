# Piekick cold-start unit
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit signoff tables startup esro-threshold sweeps clean

all: test

# the project's test command: unit tests, then sign-off of every configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# sizing tables swept from the kit (committed)
tables:
	$(PYTHON) tools/sizing.py --out tables

# full transistor start-up at typical, with its plot
startup:
	$(PYTHON) tools/startup.py --out results/startup

# lowest input at which the loaded ESRO sustains, typical
esro-threshold:
	$(PYTHON) tools/esro_threshold.py --out results/esro_threshold.csv

# the start-up model's sweeps over input and temperature
sweeps:
	@echo "the start-up model is not built yet (signoff/pending: model)"; exit 1

clean:
	rm -rf build
