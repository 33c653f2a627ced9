# Dicla library and sign-off

JOBS ?= 2
TEMPLATE := templates/qr16.toml
DICLA := target/release/dicla
STAGE := scripts/stage
SIGNOFF_CONFIG := signoff/dicla.toml
PYTHON_EXE ?= /opt/eda/bin/python3
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

# cells/NAME with a stick source cells/NAME/NAME.stick
CELL_DIRS := $(foreach dir,$(wildcard cells/*),$(if $(wildcard $(dir)/$(notdir $(dir)).stick),$(dir)))

.PHONY: library kit cells site views test unit check signoff report report-hd pending

library: cells site

kit:
	@$(STAGE) cargo-build cargo build --release --workspace -j $(JOBS)

# An empty cell list is an error, so a lost stick source never passes as an empty build
cells: kit
	@test -n "$(CELL_DIRS)" || { echo "make: no stick source cells/NAME/NAME.stick was found" >&2; exit 1; }
	@$(STAGE) dicla-build $(DICLA) build --template $(TEMPLATE) --out build $(CELL_DIRS)

site: kit
	@$(STAGE) dicla-site $(DICLA) site --template $(TEMPLATE) --out build

# Copies the LEF just built over the committed views; signoff's rebuilt check
# compares the two, so CI never runs this
views: library
	cp build/lef/*.lef lef/

# signoff runs even when dicla check fails, so that one run shows both
test:
	$(MAKE) --no-print-directory unit
	$(MAKE) --no-print-directory library
	@status=0; \
	$(MAKE) --no-print-directory check || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory report-hd || status=1; \
	exit $$status

unit: kit
	@$(STAGE) cargo-test cargo test --release --workspace -j $(JOBS) -- --test-threads=$(JOBS)
	@$(STAGE) bench-tests benches/cold_corner/test.sh
	@$(STAGE) sizing-tests benches/sizing/test.sh
	@$(STAGE) rails-tests benches/rails/test.sh
	@$(STAGE) lsr-tests benches/lsr_1/test.sh
	@$(STAGE) levels-tests benches/levels/test.sh

# The kit's own checks on the cells as built. It rebuilds nothing, because the
# faults of signoff run it on a copy whose built GDS and LEF were changed.
REPORT := build/report

check:
	@$(STAGE) dicla-check $(DICLA) check --template $(TEMPLATE) --gds build/gds/*.gds --lef build/lef/*.lef --json $(REPORT)/check.json --misses 20

# The pending list is printed whatever the verdict, and the verdict decides the
# exit. The levels bench runs inside signoff, so its runs log their own times.
# The faults' builds and commands run make in copies, so signoff gets no
# STAGE_LOG and their stages stay out of the CI table.
LEVELS_TIMES := $(CURDIR)/build/levels-times.txt

signoff:
	@mkdir -p build && rm -f $(LEVELS_TIMES)
	@LEVELS_TIMES=$(LEVELS_TIMES) $(STAGE) signoff env -u STAGE_LOG signoff run $(SIGNOFF_CONFIG); status=$$?; \
	scripts/levels-times $(LEVELS_TIMES) || status=1; \
	$(MAKE) --no-print-directory report || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# The library report joins the kit's checks with signoff's lef and rebuilt
# items. Its own failures are gated by check and by signoff, so it only prints.
report:
	@echo "== dicla report"
	@$(STAGE) dicla-report sh -c '$(DICLA) report --template $(TEMPLATE) --gds build/gds/*.gds --lef build/lef/*.lef --signoff build/signoff/dicla/report.json --json $(REPORT)/dicla.json --text $(REPORT)/dicla.txt --misses 20; test $$? -le 1'

# The report on the kit's own cells is printed, never gating, but a report
# that cannot be made fails. signoff's lef check fails on the seven
# double-height lsbuf cells, whose prBoundary is one row tall, so its exit is
# left to the report.
report-hd:
	@echo "== dicla report on sky130_fd_sc_hd (printed, not gating)"
	@mkdir -p $(REPORT)
	@$(STAGE) hd-split $(PYTHON_EXE) scripts/hd-split build/hd
	@$(STAGE) signoff-hd-lef sh -c 'signoff run signoff/hd.toml --only lef > $(REPORT)/hd-signoff.txt 2>&1; tail -n 1 $(REPORT)/hd-signoff.txt'
	@$(STAGE) dicla-report-hd sh -c '$(DICLA) report --template templates/sky130_fd_sc_hd.toml --gds $(HD)/gds/sky130_fd_sc_hd.gds --lef $(HD)/lef/sky130_fd_sc_hd.lef --signoff build/signoff/hd/report.json --signoff-check lef --json $(REPORT)/hd.json --text $(REPORT)/hd.txt --misses 0; test $$? -le 1'

pending:
	@echo "== signoff/pending"
	@cat signoff/pending
