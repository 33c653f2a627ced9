# Dicla library and sign-off

JOBS ?= 2
TEMPLATE := templates/qr16.toml
DICLA := target/release/dicla
STAGE := scripts/stage
SIGNOFF_CONFIG := signoff/dicla.toml

# cells/NAME with a stick source cells/NAME/NAME.stick
CELL_DIRS := $(foreach dir,$(wildcard cells/*),$(if $(wildcard $(dir)/$(notdir $(dir)).stick),$(dir)))

.PHONY: library kit cells site views test unit signoff pending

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

test:
	$(MAKE) --no-print-directory unit
	$(MAKE) --no-print-directory library
	$(MAKE) --no-print-directory signoff

unit: kit
	@$(STAGE) cargo-test cargo test --release --workspace -j $(JOBS) -- --test-threads=$(JOBS)
	@$(STAGE) bench-tests benches/cold_corner/test.sh
	@$(STAGE) sizing-tests benches/sizing/test.sh
	@$(STAGE) rails-tests benches/rails/test.sh
	@$(STAGE) lsr-tests benches/lsr_1/test.sh
	@$(STAGE) levels-tests benches/levels/test.sh

# The pending list is printed whatever the verdict, and the verdict decides the
# exit. The levels bench runs inside signoff, so its runs log their own times.
LEVELS_TIMES := $(CURDIR)/build/levels-times.txt

signoff:
	@mkdir -p build && rm -f $(LEVELS_TIMES)
	@LEVELS_TIMES=$(LEVELS_TIMES) $(STAGE) signoff signoff run $(SIGNOFF_CONFIG); status=$$?; \
	scripts/levels-times $(LEVELS_TIMES) || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending
