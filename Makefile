# fermata-check: `make` runs the main job, `make check` passes the tests
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
BIN := target/release/fermata-check
BUILD := build
JOBS ?= $(shell nproc)
# Corners from the locked limits file: the name of each [[corner]] table, not of its [[spec]] rows
CORNERS := $(shell awk '/^\[/ { corner = ($$0 == "[[corner]]") } corner && /^name = / { gsub(/"/, "", $$3); print $$3 }' signoff/fermata.limits.toml)
SAMPLE_CORNER := tt_027C_1v80

.PHONY: all bin char lib test signoff pending latches check sample bench yosys-map paths

all: char lib

bin:
	cargo build --release --locked

char: bin
	$(BIN) char --jobs $(JOBS)

# Each corner's cell files, as its manifest lists them
lib:
	@test -n "$(CORNERS)" || { echo "make lib: no corner in signoff/fermata.limits.toml"; exit 1; }
	@for c in $(CORNERS); do tclsh tcl/merge_lib.tcl $(BUILD) $$c; done

test: bin
	cargo test --release --locked

# Only SIGNOFF PASS is signed off. SIGNOFF OPEN, where all that failed stands in signoff/pending,
# lets the work go on. FAIL, ERROR or a run that prints no verdict fails.
signoff:
	@command -v signoff >/dev/null || { echo "make signoff: the signoff command is missing"; exit 1; }
	@mkdir -p $(BUILD)
	signoff run signoff/fermata.toml 2>&1 | tee $(BUILD)/signoff.out || true
	@last=$$(tail -n 1 $(BUILD)/signoff.out); \
	case "$$last" in \
	  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "make signoff: $$last" ;; \
	  *) echo "make signoff: failed: $$last"; exit 1 ;; \
	esac

# The pending list, which fails on an accuracy gate
pending: bin
	$(BIN) pending signoff/pending

# The latch study beside its gates' predictions; fails where a study that misses a figure has no
# study:CELL:CORNER row in signoff/pending, or such a row has nothing under it
latches: bin
	$(BIN) latches

# The tests run beside char, their output held back until both end, so that CI's wall time is not
# their sum; then the steps that read the library
check: bin
	@mkdir -p $(BUILD)
	@$(MAKE) --no-print-directory test > $(BUILD)/test.out 2>&1 & tests=$$!; \
	built=0; $(MAKE) --no-print-directory all || built=$$?; \
	tested=0; wait $$tests || tested=$$?; \
	cat $(BUILD)/test.out; \
	echo "make check: tests exit $$tested, make exit $$built"; \
	[ $$built -eq 0 ] && [ $$tested -eq 0 ]
	@$(MAKE) --no-print-directory yosys-map signoff pending latches

# The timed paths at every corner on the merged libraries, with the kit's models (build/paths)
paths: bin
	$(BIN) paths --jobs $(JOBS)

# The committed sample
sample:
	@{ echo "/* Committed sample: build/lib/$(SAMPLE_CORNER)/fermata_$(SAMPLE_CORNER).lib as written by make"; \
	   echo " * (fermata-check char, then make lib). Generated; renew with make sample after make. */"; \
	   cat $(BUILD)/lib/$(SAMPLE_CORNER)/fermata_$(SAMPLE_CORNER).lib; } > reports/fermata_$(SAMPLE_CORNER).lib

# The benchmark against a per-point flow (bench/README.md)
bench: bin
	bash bench/per_point.sh

# The adder of tests/cases mapped onto each corner's library and proved equal to its RTL. A missing
# library fails after the other corners ran.
yosys-map:
	@test -n "$(CORNERS)" || { echo "make yosys-map: no corner in signoff/fermata.limits.toml"; exit 1; }
	@failed=0; for c in $(CORNERS); do \
	  bash tests/cases/yosys_map.sh $(BUILD)/lib/$$c/fermata_$$c.lib || failed=1; \
	done; \
	test $$failed -eq 0 || { echo "make yosys-map: failed"; exit 1; }
