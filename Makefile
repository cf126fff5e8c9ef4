SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SQLAW_RUN := build/signoff/scord.sim.sqlaw/spec/sqlaw/tt

.SECONDARY:

.PHONY: all model layout extracted layout-plots plots records sqlaw test unit signoff cputime crossings gain-ends clean tables FORCE

all: model sqlaw

# verilog-a model, compiled for ngspice's osdi loader
model: build/model/scord.osdi

build/model/scord.osdi: model/scord.va
	mkdir -p build/model
	openvaf $< -o $@

# drawn core, one GDS a cell, and its pictures
DRAWN := term det dac
layout: $(DRAWN:%=build/gds/scord_%.gds)

$(DRAWN:%=build/gds/scord_%.gds) &: layout/scord_core.py
	$(PYTHON_EXE) layout/scord_core.py build/gds

# Magic's netlist of each drawn cell, with its parallel fingers joined: the
# finger-by-finger netlist made the RF benches several times slower
extracted: $(DRAWN:%=build/extracted/scord_%.merged.spice)

build/extracted/scord_%.spice: build/gds/scord_%.gds spice/scord_%.spice
	$(SIGNOFF) extract -D merged= signoff/scord_$*.toml

build/extracted/scord_%.merged.spice: build/extracted/scord_%.spice scord/netlist.py
	$(PYTHON) -m scord.netlist $< $@

layout-plots: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/plot.py build/gds/scord_$$cell.gds doc/img/layout_scord_$$cell.png || exit 1; done

# detector at tt: response, law error and the plot
sqlaw: extracted
	mkdir -p build doc/img
	$(SIGNOFF) sim signoff/scord.toml sqlaw --corner tt | tee build/sqlaw_tt.txt
	$(PYTHON) -m scord.plots sqlaw $(SQLAW_RUN)/sqlaw_table.csv doc/img/sqlaw_tt.png

test: unit model layout extracted signoff

unit:
	$(PYTHON) -m pytest -q tests

# the run's commit, which make tables stamps on every table it writes; the
# configurations run side by side, so the short ones fill the cores that the
# long RF runs leave idle, and each one's output is printed after all end
signoff:
	@echo "open items (signoff/pending):"; cat signoff/pending
	@mkdir -p build/signoff
	@rm -f build/signoff/*.log build/signoff/*.rc
	@echo "$$(git rev-parse --short=7 HEAD)$$(git diff --quiet HEAD || echo -dirty)" > build/signoff/commit.txt
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { $(SIGNOFF) run $$config > build/signoff/$$name.log 2>&1; echo $$? > build/signoff/$$name.rc; } & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/signoff/$$name.log; \
	  [ "$$(cat build/signoff/$$name.rc 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed" >&2; status=1; }; \
	done; exit $$status

clean:
	rm -rf build

# results tables of the README and the datasheet, from the report files of one
# whole run of every configuration (RUN, by default this tree's last make test);
# BEFORE names an earlier whole run, for the table of rows that moved, and
# RECORDS the model's records of make records
RUN ?= build/signoff
BEFORE ?=
RECORDS ?= build/records
tables:
	$(PYTHON) -m scord.publish $(if $(BEFORE),--before $(BEFORE)) --records $(RECORDS) $(RUN) README.md doc/datasheet.rst

# datasheet curves from the last whole run of signoff/scord.toml
SCORD_RUN := build/signoff/scord/spec
plots:
	@test -f build/signoff/scord/report.json || { echo "no run of signoff/scord.toml in build/signoff/scord" >&2; exit 1; }
	$(PYTHON) -m scord.plots datasheet $(SCORD_RUN) doc/img

# long records with the model, fitted by the model bench at each corner; each
# corner is a target of its own, so make -j2 runs two corners at once
CORNERS := tt ss_cold ff_hot
records: $(CORNERS:%=build/records/%.txt)
	@echo "$$(git rev-parse --short=7 HEAD)$$(git diff --quiet HEAD || echo -dirty)" > build/records/commit.txt
	@for corner in $(CORNERS); do sed "s/^/$$corner /" build/records/$$corner.txt; done \
	  | tee build/records/summary.txt
	$(PYTHON) -m scord.plots records build/records doc/img

build/records/%.txt: FORCE | model extracted
	@mkdir -p build/records
	@# a missed row still leaves the fitted parameters; a row without a figure does not
	@$(SIGNOFF) sim signoff/scord.toml model --corner $* --out build/records/bench_$* \
	  > build/records/bench_$*.txt 2>&1 || ! grep -q 'not measured\|SIGNOFF ERROR' build/records/bench_$*.txt \
	  || { cat build/records/bench_$*.txt; exit 1; }
	$(PYTHON) -m scord.records build/records/bench_$*/spec/model/$*/model_params.txt \
	  build/records/$* > $@.part
	@mv $@.part $@

FORCE:

# ngspice analysis time and time points of each RF bench at tt, from its log, one
# figure a transient
RF_BENCHES := sqlaw envelope twotone
cputime: extracted
	@mkdir -p build
	@for bench in $(RF_BENCHES); do \
	  $(SIGNOFF) sim signoff/scord.toml $$bench --corner tt > /dev/null || exit 1; \
	  log=build/signoff/scord.sim.$$bench/spec/$$bench/tt/run.log; \
	  seconds=$$(sed -n 's/^Transient analysis time = *//p' $$log | paste -sd+ -); \
	  points=$$(sed -n 's/^Transient timepoints = *//p' $$log | paste -sd+ -); \
	  [ -n "$$seconds" ] && [ -n "$$points" ] || { echo "no timing in $$log" >&2; exit 1; }; \
	  echo "$$bench $$seconds s $$points points"; \
	done | tee build/cputime.txt

# the benches that the gain code bears on, at gain codes 0 and 63 at the three
# corners, outside CI; signoff judges each row there as at code 32
GAIN_END_CORNERS := tt ss_cold ff_hot
GAIN_END_BENCHES := sqlaw envelope zero stability headroom
gain-ends: $(GAIN_END_CORNERS:%=build/gain_ends/%.txt)
	@grep -h -v "^Not a sign-off" $^ | tee build/gain_ends.txt
	@! grep -q -E "not measured|no value" build/gain_ends.txt

build/gain_ends/%.txt: | extracted
	@mkdir -p build/gain_ends
	-$(SIGNOFF) sim signoff/scord.toml $(GAIN_END_BENCHES) --corner $* --at gcode=0,63 --out build/gain_ends/$* > $@ 2>&1

# each block's shortest bench once at the seven crossings, outside CI
CROSSINGS := $(shell $(PYTHON) -c "import tomllib; print(*(c['name'] for c in tomllib.load(open('signoff/scord_crossings.toml', 'rb'))['corner']))")
CROSSING_BENCHES := sqlaw zero stability startup
crossings: $(CROSSINGS:%=build/crossings/%.txt)
	@for corner in $(CROSSINGS); do \
	  grep -h -E "^($(subst $(space),|,$(CROSSING_BENCHES))) |^row " build/crossings/$$corner.txt \
	    || echo "$$corner: no figures, see build/crossings/$$corner.txt"; \
	done | tee build/crossings.txt
	@! grep -v -E "^row .*, met |^[a-z]+ [a-z_]+: [a-z_0-9]+=" build/crossings.txt

space := $(subst ,, )
build/crossings/%.txt: | extracted
	@mkdir -p build/crossings
	-$(SIGNOFF) sim signoff/scord_crossings.toml $(CROSSING_BENCHES) --corner $* --out build/crossings/$* > $@ 2>&1
