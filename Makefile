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
	echo "deps: checking tclsh, tcllib, its C accelerators and gnuplot"; \
	missing=""; \
	command -v tclsh >/dev/null 2>&1 || missing="$$missing tcl"; \
	echo "package require csv; package require sha256; package require cmdline" | tclsh /dev/stdin >/dev/null 2>&1 || missing="$$missing tcllib"; \
	echo "package require tcllibc" | tclsh /dev/stdin >/dev/null 2>&1 || missing="$$missing tcllib-critcl"; \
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

# Run both selections, and fail when either fails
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
	tclsh benchmarks/model_load.tcl --report benchmarks/model_load.txt; \
	echo "bench: ngspice cost"; \
	tclsh benchmarks/ngspice_cost.tcl --report benchmarks/ngspice_cost.txt

# Run every configuration with its whole output in build/signoff-NAME.log, and fail when any of them fails
SIGNOFF_SCRIPT = \
	status=0; \
	mkdir -p $(BUILD); \
	for config in $(SIGNOFF_CONFIGS); do \
		log=$(BUILD)/signoff-$$(basename $$config .toml).log; \
		rm -f $$log; \
		echo "signoff: signoff run $$config, output in $$log"; \
		signoff run $$config 2>&1 | tee $$log || status=1; \
		if [ ! -f $$log ]; then \
			echo "signoff: $$log was not written" >&2; \
			status=1; \
		fi; \
	done; \
	exit $$status

# Run one stage as a make of its own, time it and note a failure
#
# The stage must not run in a subshell under ||, because bash turns -e off there
# and only the stage's last command would count.
stage = \
	SECONDS=0; \
	echo "== stage $(1)"; \
	$(MAKE) --no-print-directory check-stage STAGE_SCRIPT=$(2) || failed="$$failed $(1)"; \
	echo "stage $(1): $$SECONDS s"

.PHONY: datasheet deps test couple studies netlists bench signoff check check-stage clean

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

# Run the benchmarks and write their reports, outside CI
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

check-stage:
	@$(if $(and $(filter %_SCRIPT,$(STAGE_SCRIPT)),$(value $(STAGE_SCRIPT))),$($(STAGE_SCRIPT)),echo "check-stage: STAGE_SCRIPT must name a stage script" >&2; exit 1)

clean:
	@echo "clean: removing $(BUILD)"
	@rm -rf $(BUILD)
