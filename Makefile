SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SQLAW_RUN := build/signoff/scord.sim.sqlaw/spec/sqlaw/tt

.PHONY: all sqlaw test unit signoff clean

all: sqlaw

# detector at tt: response, law error and the plot
sqlaw:
	mkdir -p build doc/img
	$(SIGNOFF) sim signoff/scord.toml sqlaw --corner tt | tee build/sqlaw_tt.txt
	$(PYTHON) -m scord.plots sqlaw $(SQLAW_RUN)/sqlaw_table.csv doc/img/sqlaw_tt.png

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

clean:
	rm -rf build
