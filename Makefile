DESIGN := designs/line_driver.toml
SIZER := target/release/argyle-sizer
CELL := output_pair
SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)

# the sweep and the sizing follow their own sources, so a fault that patches a writer remakes
# neither of them in its copy
TABLE_SOURCES := Cargo.toml Cargo.lock src/main.rs src/lib.rs src/design.rs src/ngspice.rs $(wildcard src/tables/*.rs)
MODEL_SOURCES := $(TABLE_SOURCES) $(wildcard src/model/*.rs)

NETLIST := build/netlist/line_driver/line_driver.spice
GDS := build/gds/$(CELL).gds
CELL_GDS := build/gds/bias_network.gds build/gds/iq_control.gds build/gds/error_amp_p.gds build/gds/error_amp_n.gds
LEF := build/lef/$(CELL).lef

SIZING := build/line_driver/sizing.json
VALUES := build/signoff/line_driver/spec/values.csv

DRAWN := $(CELL) bias_network iq_control error_amp_p error_amp_n
RULES := guard_ring latchup_lub wide_spacing
PYTHON_EXE ?= python3

GRID := designs/tables.toml
TABLES := build/tables/built
SUMMARY := build/doc/tables.rst
JOBS ?= $(shell nproc)

.PHONY: all tables size views test test-model test-ngspice test-studies test-rules check-layout check signoff agree rails crossings loop-spread drawn-loops pending clean

all: $(TABLES) $(SUMMARY) $(SIZING) $(NETLIST) $(GDS) $(CELL_GDS) $(LEF)

$(SIZER): $(SOURCES)
	cargo build --release --locked

# every subcircuit of the driver, from the description and the sizing
$(NETLIST): $(SIZER) $(DESIGN) $(SIZING)
	$(SIZER) netlist $(DESIGN) --sizing $(SIZING) --out $(dir $@)

$(GDS): $(SIZER) $(DESIGN) layout/pcells.py
	$(SIZER) layout $(DESIGN) --out $(dir $@)

# the cells below line_driver that the row writer draws, from their built subcircuits
$(CELL_GDS) &: $(SIZER) $(DESIGN) $(NETLIST) $(SIZING) layout/pcells.py
	$(SIZER) cells $(DESIGN) --netlist $(dir $(NETLIST)) --sizing $(SIZING) --out $(dir $(GDS))

$(LEF): $(SIZER) $(GDS)
	$(SIZER) lef $(DESIGN) --gds $(dir $(GDS)) --out $(dir $@)

# one ngspice run a corner, one for A_VT and one for each length and VSB, JOBS at once; the run
# folders (about 2.4 GB) are removed once the tables are written, because sign-off copies the
# project whole for each fault only while it stays under 3 GB, and otherwise runs the clean spec
# rows again on one core
tables: $(TABLES)

$(TABLES): $(GRID) $(TABLE_SOURCES) | $(SIZER)
	$(SIZER) tables --grid $(GRID) --out $(dir $@) --jobs $(JOBS)
	rm -rf $(dir $@)run
	touch $@

# exit 2 is a sizing that ran and left targets unmet: its report lists them with the
# best figure reached, sizing.json says met false, and signoff/pending carries the rows
size: $(SIZING)

$(SIZING): $(DESIGN) $(TABLES) $(MODEL_SOURCES) | $(SIZER)
	@status=0; $(SIZER) size $(DESIGN) --tables $(dir $(TABLES)) --out $(dir $@) || status=$$?; \
	if [ $$status -ne 0 ] && [ $$status -ne 2 ]; then rm -f $@; exit $$status; fi

$(SUMMARY): $(TABLES) $(TABLE_SOURCES) | $(SIZER)
	$(SIZER) summary --grid $(GRID) --tables $(dir $(TABLES)) --out $(dir $@)

# refresh the committed views after a change of the description or the writers
views: all
	cp build/netlist/line_driver/*.spice netlist/line_driver/
	cp build/lef/*.lef lef/
	cp $(SUMMARY) doc/
	cp build/doc/charts/*.svg doc/charts/
	cp build/line_driver/sizing.rst doc/

test:
	cargo test --release --locked

# the circuit model's own tests, run by the sizing faults
test-model:
	cargo test --release --locked --lib model::

# the study scripts on hand cases and fake ngspice printouts, without a simulator
test-studies:
	python3 -m unittest discover -s studies -p 'test_*.py'

# the own layout checks on small drawn cases, with the klayout module
test-rules: $(GDS)
	$(PYTHON_EXE) -m unittest discover -s rules -p 'test_*.py'

# the pair read back from its GDS, then the own layout checks on every drawn cell; each
# check runs even when one before it fails
check-layout: $(GDS) $(CELL_GDS) | $(SIZER)
	$(SIZER) check-layout $(DESIGN) --gds $(dir $(GDS))
	@status=0; for cell in $(DRAWN); do for rule in $(RULES); do \
	    echo "$$rule on $$cell"; \
	    klayout -zz -r rules/$$rule.py -rd gds=build/gds/$$cell.gds -rd cell=$$cell || status=1; \
	done; done; exit $$status

# hand checks of the tables against direct ngspice runs
test-ngspice: $(TABLES)
	cargo test --release --locked -- --ignored --nocapture

signoff: all
	signoff run signoff/line_driver.toml

# the model's loop figures against the last sign-off run; exit 2 is a table with misses,
# which stay on signoff/pending, so only an error (exit 1) fails make
agree: $(SIZER)
	@status=0; $(SIZER) agree --values $(VALUES) --sizing $(SIZING) || status=$$?; \
	if [ $$status -ne 0 ] && [ $$status -ne 2 ]; then exit $$status; fi

# supply and crowbar current with vin past each rail, at the corners and crossings; a crowbar
# over the limit is only reported in the last line, so the study fails only when a run does
RAILS := build/studies/rails

rails: $(NETLIST)
	@mkdir -p $(RAILS)
	@python3 studies/rails.py --netlist $(dir $(NETLIST)) --out $(RAILS) --jobs $(JOBS) > $(RAILS)/summary.txt \
		|| { rm -f $(RAILS)/summary.txt; exit 1; }
	@cat $(RAILS)/summary.txt

# loop margins and closed-loop bandwidth at the crossings of MOS against passives, on the
# committed netlist and outside check; a figure below its limit is only reported in the last line
crossings:
	python3 studies/crossings.py --netlist netlist/line_driver --out build/studies/crossings --jobs $(JOBS)

# the spread of each loop's crossover over corner, ibias and swing, on the committed netlist
loop-spread:
	@python3 studies/loop_spread.py --netlist netlist/line_driver --out build/studies/loop_spread --jobs $(JOBS)

# loop_p and loop_n through signoff sim at ff on the line driver with its five drawn cells
# extracted, and the built schematic with --compare in DRAWN_LOOPS; make check leaves it out,
# so CI does not run it
drawn-loops: $(NETLIST) $(GDS) $(CELL_GDS)
	python3 studies/drawn_loops.py $(DRAWN_LOOPS)

# the pending list is printed even when sign-off fails
# 300 mismatch samples of iq and thd at each spec corner through sign-off, and 30 seeds of iq outside it
mc: all
	for corner in tt ff ss; do \
	    signoff sim signoff/line_driver.toml iq thd --schematic --corner $$corner --samples 300 --out build/mc/$$corner && \
	    python3 studies/mc_iq.py --corner $$corner --jobs $(JOBS) --seeds 30 --out build/studies/mc_iq/$$corner > build/mc/$$corner/independent.txt && \
	    python3 studies/mc_report.py --values build/mc/$$corner/spec/values.csv --corner $$corner --independent "$$(cat build/mc/$$corner/independent.txt)" --sizing $(SIZING) --out doc/monte_carlo_$$corner.rst || exit 1; \
	done

# the agreement table is printed after sign-off, and fails the check only when it cannot be made
check: test test-studies test-rules test-ngspice all check-layout rails
	@status=0; signoff run signoff/line_driver.toml || status=$$?; \
	$(MAKE) --no-print-directory agree || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending, open items:"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf build
