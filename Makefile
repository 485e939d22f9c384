# elcouple-datasheet build

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

JOBS ?= $(shell nproc)
CORNER ?=
CELLS ?=
TEST_OPTIONS ?=
BUILD := build

ELCOUPLE_OPTIONS = -j $(JOBS) $(if $(CORNER),--corner $(CORNER)) $(if $(CELLS),--cells "$(CELLS)")

# The level shifter runs at its own corner, with LOWLVPWR below VPWR, unless CORNER or CELLS choose
LOWLV_CORNER = tt_025C_1v80_lowlv_1v20
LEVEL_SHIFTER = lpflow_lsbuf_lh_isowell_4
LOWLV_OPTIONS = -j $(JOBS) --corner $(LOWLV_CORNER) --cells $(LEVEL_SHIFTER)
LOWLV_RUN = $(if $(CORNER)$(CELLS),,yes)

SIGNOFF_CONFIGS = signoff/elcouple.toml signoff/elcouple_lowlv.toml

# Stage commands, shared by the targets and by check
DEPS_SCRIPT = \
	echo "deps: checking ngspice, signoff, magic and $(PDK_ROOT)/sky130A"; \
	absent=""; \
	command -v ngspice >/dev/null 2>&1 || absent="$$absent ngspice"; \
	command -v magic >/dev/null 2>&1 || absent="$$absent magic"; \
	command -v signoff >/dev/null 2>&1 || absent="$$absent signoff"; \
	[ -d "$(PDK_ROOT)/sky130A" ] || absent="$$absent $(PDK_ROOT)/sky130A"; \
	if [ -n "$$absent" ]; then \
		echo "deps: missing from this machine:$$absent (these come with the machine image and are not installed here)" >&2; \
		exit 1; \
	fi; \
	echo "deps: checking tclsh, tcllib and gnuplot"; \
	missing=""; \
	command -v tclsh >/dev/null 2>&1 || missing="$$missing tcl"; \
	echo "package require csv; package require sha256; package require cmdline" | tclsh >/dev/null 2>&1 || missing="$$missing tcllib"; \
	command -v gnuplot >/dev/null 2>&1 || missing="$$missing gnuplot-nox"; \
	if [ -n "$$missing" ]; then \
		if [ "$$(id -u)" -ne 0 ]; then \
			echo "deps: missing packages:$$missing (run make deps as root to install them)" >&2; \
			exit 1; \
		fi; \
		echo "deps: installing$$missing"; \
		apt-get update; \
		DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends $$missing; \
	fi; \
	echo "deps: ready"

TEST_SCRIPT = \
	mkdir -p $(BUILD); \
	tclsh tests/all.tcl $(TEST_OPTIONS) 2>&1 | tee $(BUILD)/tests.log

# Count both runs, since a stage in check runs without -e
DATASHEET_SCRIPT = \
	status=0; \
	echo 'datasheet: bin/elcouple datasheet $(ELCOUPLE_OPTIONS)'; \
	bin/elcouple datasheet $(ELCOUPLE_OPTIONS) || status=1; \
	if [ -n "$(LOWLV_RUN)" ]; then \
		echo 'datasheet: bin/elcouple datasheet $(LOWLV_OPTIONS)'; \
		bin/elcouple datasheet $(LOWLV_OPTIONS) || status=1; \
	fi; \
	exit $$status

STUDIES_CORNER = $(or $(CORNER),tt_025C_1v80)

STUDIES_SCRIPT = \
	status=0; \
	echo 'studies: bin/elcouple datasheet $(ELCOUPLE_OPTIONS) --scope studies --build $(BUILD)/studies'; \
	bin/elcouple datasheet $(ELCOUPLE_OPTIONS) --scope studies --build $(BUILD)/studies || status=1; \
	corners="$(STUDIES_CORNER)"; \
	if [ -n "$(LOWLV_RUN)" ]; then \
		echo 'studies: bin/elcouple datasheet $(LOWLV_OPTIONS) --scope studies --build $(BUILD)/studies'; \
		bin/elcouple datasheet $(LOWLV_OPTIONS) --scope studies --build $(BUILD)/studies || status=1; \
		corners="$$corners $(LOWLV_CORNER)"; \
	fi; \
	mkdir -p samples/studies; \
	for corner in $$corners; do \
		for report in $(BUILD)/studies/$$corner/reports/*.txt; do \
			cp "$$report" samples/studies/$$(basename "$$report" .txt)_$$corner.txt; \
		done; \
	done; \
	echo "studies: reports copied to samples/studies"; \
	exit $$status

BENCH_SCRIPT = \
	echo "bench: model load"; \
	tclsh benchmarks/model_load.tcl; \
	echo "bench: ngspice cost"; \
	tclsh benchmarks/ngspice_cost.tcl

# Run every configuration, and fail when any of them fails
SIGNOFF_SCRIPT = \
	status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff: signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# Run one stage in a subshell, time it and note a failure
stage = \
	SECONDS=0; \
	echo "== stage $(1)"; \
	( $($(2)) ) || failed="$$failed $(1)"; \
	echo "stage $(1): $$SECONDS s"

.PHONY: datasheet deps test couple studies netlists bench signoff check clean

datasheet: deps
	@$(DATASHEET_SCRIPT)

deps:
	@$(DEPS_SCRIPT)

test:
	@$(TEST_SCRIPT)

couple: deps
	@$(DATASHEET_SCRIPT)

# Run every development and validation net of the families, outside CI
studies: deps
	@$(STUDIES_SCRIPT)

# Extract the level shifter from the kit's GDS, outside CI
netlists:
	@echo "netlists: tclsh netlists/extract.tcl"
	@tclsh netlists/extract.tcl

bench:
	@$(BENCH_SCRIPT)

signoff:
	@$(SIGNOFF_SCRIPT)

# Keep going after a failed stage so that the signoff verdict is always printed
check:
	@failed=""; \
	$(call stage,deps,DEPS_SCRIPT); \
	if [ -n "$$failed" ]; then echo "check: failed at deps"; exit 1; fi; \
	rm -f $(BUILD)/tests.log; \
	$(call stage,test,TEST_SCRIPT); \
	$(call stage,datasheet,DATASHEET_SCRIPT); \
	$(call stage,bench,BENCH_SCRIPT); \
	$(call stage,signoff,SIGNOFF_SCRIPT); \
	echo; \
	echo "== signoff/pending"; \
	cat signoff/pending || failed="$$failed pending"; \
	echo; \
	if [ -n "$$failed" ]; then \
		echo "check: failed stages:$$failed"; \
		exit 1; \
	fi; \
	echo "check: every stage passed"

clean:
	@echo "clean: removing $(BUILD)"
	@rm -rf $(BUILD)
