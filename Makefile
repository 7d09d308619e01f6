# fermata-check: `make` runs the main job, `make check` passes the tests on the kit corners and
# `make signoff` judges all nine corners
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
BIN := target/release/fermata-check
BUILD := build
JOBS ?= $(shell nproc)
CONFIG ?= signoff/fermata.toml
CI_CONFIG := signoff/fermata-ci.toml
ALL_CONFIG := signoff/fermata.toml
# The configuration's corners as C1,C2, read only when a recipe runs, after bin; CORNERS=C1,C2 on
# the command line takes their place
CORNERS = $(shell test ! -x $(BIN) || $(BIN) corners $(CONFIG))
comma := ,
corner_words = $(subst $(comma), ,$(CORNERS))
# An empty list would let char run every corner, so a recipe stops on one
need_corners = test -n "$(CORNERS)" || { echo "make $@: no corners from $(BIN) corners $(CONFIG)"; exit 1; }
need_bin = test -x $(BIN) || { echo "make $@: $(BIN) is missing (make bin)"; exit 1; }
SAMPLE_CORNER := tt_027C_1v80

.PHONY: all bin char lib test verdict signoff pending latches check sample bench yosys-map paths kit-paths model-latch-test

all: char lib

bin:
	cargo build --release --locked

char: bin
	@$(need_corners)
	$(BIN) char --corners $(CORNERS) --jobs $(JOBS)

# Each corner's cell files, as its manifest lists them. tcl/merge_lib.tcl refuses a corner whose
# manifest another source tree wrote.
lib:
	@$(need_bin)
	@$(need_corners)
	@tree=$$($(BIN) tree-hash); \
	for c in $(corner_words); do tclsh tcl/merge_lib.tcl $(BUILD) $$c $$tree; done

test: bin
	cargo test --release --locked

# signoff run on the configuration. Only SIGNOFF PASS is signed off. SIGNOFF OPEN, where all that
# failed stands in signoff/pending, lets the work go on. FAIL, ERROR or a run that prints no
# verdict fails.
verdict:
	@command -v signoff >/dev/null || { echo "make verdict: the signoff command is missing"; exit 1; }
	@mkdir -p $(BUILD)
	signoff run $(CONFIG) 2>&1 | tee $(BUILD)/signoff.out || true
	@last=$$(tail -n 1 $(BUILD)/signoff.out); \
	case "$$last" in \
	  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "make verdict: $$last" ;; \
	  *) echo "make verdict: failed: $$last"; exit 1 ;; \
	esac

# The pending list, which fails on an accuracy gate or a row keyed for the wrong corners
pending: bin
	@$(need_corners)
	$(BIN) pending signoff/pending --corners $(CORNERS)

# The latch study beside its gates' predictions and its model latch; fails where a study that
# misses a figure has no study:CELL:CORNER row in signoff/pending, a model latch left out has no
# csm:CELL:CORNER row, or such a row has nothing under it
latches: bin
	@$(need_corners)
	$(BIN) latches --corners $(CORNERS)

# The tests run beside the kit corners' build, their output held back until both end, so that
# CI's wall time is not their sum; then the steps that read the library. The test binaries are
# built first on every core, since built beside char's workers they took longer than char.
check: bin
	@mkdir -p $(BUILD)
	cargo test --release --locked --no-run
	@$(MAKE) --no-print-directory test > $(BUILD)/test.out 2>&1 & tests=$$!; \
	built=0; $(MAKE) --no-print-directory all CONFIG=$(CI_CONFIG) || built=$$?; \
	tested=0; wait $$tests || tested=$$?; \
	cat $(BUILD)/test.out; \
	echo "make check: tests exit $$tested, make exit $$built"; \
	[ $$built -eq 0 ] && [ $$tested -eq 0 ]
	@$(MAKE) --no-print-directory yosys-map model-latch-test verdict pending latches CONFIG=$(CI_CONFIG)

# The tests that run on the models that make wrote (build/csm at tt_027C_1v80): a model latch's
# run against plain ngspice, and runs after either winner
model-latch-test:
	cargo test --release --locked --test model_latch -- --ignored

# Every corner built by this tree first (corners that did not change hit the cache), then judged
signoff: bin
	@$(MAKE) --no-print-directory all CONFIG=$(ALL_CONFIG)
	@$(MAKE) --no-print-directory verdict pending latches CONFIG=$(ALL_CONFIG)

# The timed paths at each corner on the merged libraries, with the kit's models (build/paths)
paths: bin
	@$(need_corners)
	$(BIN) paths --corners $(CORNERS) --jobs $(JOBS)

# The kit's own sky130_fd_sc_hd library timed on the same paths at the three kit corners, against
# the same ngspice runs (build/paths/CORNER/kit.md), for the class of the Timed path notes
kit-paths: bin
	$(BIN) paths --kit-library --jobs $(JOBS)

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
	@$(need_bin)
	@$(need_corners)
	@failed=0; for c in $(corner_words); do \
	  bash tests/cases/yosys_map.sh $(BUILD)/lib/$$c/fermata_$$c.lib || failed=1; \
	done; \
	test $$failed -eq 0 || { echo "make yosys-map: failed"; exit 1; }
